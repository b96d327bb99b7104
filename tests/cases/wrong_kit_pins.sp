* ----------------------------------------------------------------------------
* wrong_kit_pins.sp    HBT unit without its bulk pin
* ----------------------------------------------------------------------------
.subckt holder VCC GND IN OUT
xq1 OUT IN GND npn13G2 Nx=1
.ends holder
