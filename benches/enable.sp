frieze_upmix enable pin: idle current, bias settling and off-state Vce
* ----------------------------------------------------------------------------
* enable.sp    EN low, EN open and EN rising with a 1 ns edge
* ----------------------------------------------------------------------------
.include $ROOT/cells/frieze_upmix.sp
.include $ROOT/benches/enable_probes.inc

* One part on the board
* The IF pins sit at VB, so their 1 nF coupling capacitors charge after EN
* rises and set the slowest part of the settling
.subckt board RAIL REFRAIL DRIVE
* The pin node is inner, so probes reach the EN follower bases by name
vpin  DRIVE en   0
lpkg  RAIL vcc  1n
lvee  vee  0    0.1n
lvlo  veelo 0   0.1n
iref  REFRAIL iref 200u
rifp  sifp 0    50
cifp  sifp ifp  1n
rifm  sifm 0    50
cifm  sifm ifm  1n
rlo   lo   0    50
rrf   rf   0    50
xdut  vcc vee veelo en iref ifp ifm lo rf frieze_upmix
.ends board

* Supply rails, one source a part
* Each part has its own rail source so its VCC pin current reads alone, and
* the reference currents come from a rail of their own
vsupl raill 0   {vdd}
vsupo railo 0   {vdd}
vsupr railr 0   {vdd}
vsups rails 0   {vdd}
vsupi raili 0   {vdd}

* EN low, EN open, EN rising at 50 ns
* EN rises from both ends of the driver's range, 20 ohm and stiff
rendl enl   0    20
rendr endr  enr  20
vendr endr  0    pulse(0 {vdd} 50n 1n 1n 10u 20u)
vends ens   0    pulse(0 {vdd} 50n 1n 1n 10u 20u)

xlow  raill raili enl board
xopen railo raili eno board
xrise railr raili enr board
xstiff rails raili ens board

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
tran 100p 1500n 0 1n
wrdata enable.txt i(vsupl) i(vsupo) i(vsupr) v(xrise.xdut.vb) v(xrise.xdut.vlo) v(xrise.xdut.vce) v(xrise.xdut.vlob) v(xrise.xdut.vef)
wrdata enable_stiff.txt i(vsups) i(vends) v(xstiff.xdut.vb) v(xstiff.xdut.vlo) v(xstiff.xdut.vce) v(xstiff.xdut.vlob) v(xstiff.xdut.vef)
.endc
.include $ROOT/benches/enable_vce.inc
.include $ROOT/benches/enable_rb.inc
.end
