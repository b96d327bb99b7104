* ----------------------------------------------------------------------------
* pair.sp    two-level hierarchy with three HBT units
* ----------------------------------------------------------------------------
.subckt stage VCC GND IN OUT
xq1   OUT IN  EQ  GND npn13G2 Nx=1   ; one unit a stage
xre   EQ  GND GND rppd w=1e-6
+ l=2e-6
rl    VCC OUT 1k
.ends stage

.SUBCKT Pair VCC GND IN OUT params: gain=1

* Cascaded stages
xa    VCC GND IN  MID stage
xb    VCC GND MID OUT Stage

* Output follower
xqo   VCC OUT EO  gnd NPN13G2 Nx=1 $ bulk to the ground alias
xro   EO  GND GND rsil w = 1e-6 l = {2 * 1e-6}
.ends pair
