* ----------------------------------------------------------------------------
* wrong_pins.sp    subcircuit instance with a pin short
* ----------------------------------------------------------------------------
.subckt leaf VCC GND IN OUT
xq1 OUT IN GND GND npn13G2 Nx=1
.ends leaf

.subckt holder VCC GND IN OUT
xl1 VCC GND IN leaf
.ends holder
