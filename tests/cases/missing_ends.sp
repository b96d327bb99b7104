* ----------------------------------------------------------------------------
* missing_ends.sp    subcircuit without .ends
* ----------------------------------------------------------------------------
.subckt open VCC GND IN OUT
xq1 OUT IN GND GND npn13G2 Nx=1
