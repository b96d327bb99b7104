* ----------------------------------------------------------------------------
* unknown_cell.sp    instance of an undefined subcircuit
* ----------------------------------------------------------------------------
.subckt holder VCC GND IN OUT
xq1 OUT IN GND GND npn13G2 Nx=1
xu1 VCC GND IN OUT nowhere
.ends holder
