frieze_iq enable pin: idle current, bias settling and off-state Vce
* ----------------------------------------------------------------------------
* enable.sp    EN low, EN open and EN rising, four IF capacitors
* ----------------------------------------------------------------------------
.include $ROOT/cells/frieze_iq.sp
.include $ROOT/benches/iq/enable_probes.inc

* One part on the board
* The four IF pins sit at VB, so their 1 nF coupling capacitors charge after
* EN rises and set the slowest part of the settling
.subckt board RAIL REFRAIL DRIVE
* The pin node is inner, so probes reach the EN follower bases by name
vpin  DRIVE en   0
lpkg  RAIL vcc  1n
lvee  vee  0    0.1n
lvlo  veelo 0   0.1n
iref  REFRAIL iref 200u
rifip sifip 0   50
cifip sifip ifip 1n
rifim sifim 0   50
cifim sifim ifim 1n
rifqp sifqp 0   50
cifqp sifqp ifqp 1n
rifqm sifqm 0   50
cifqm sifqm ifqm 1n
rlo   lo   0    50
rrf   rf   0    50
xdut  vcc vee veelo en iref ifip ifim ifqp ifqm lo rf frieze_iq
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
* 1.2 us: the slowest line settles by 0.75 us at ss_cold, and the post
* refuses a response still moving in the last tenth of the record
tran 100p 1200n 0 1n
wrdata enable.txt i(vsupl) i(vsupo) i(vsupr) v(xrise.xdut.xpair.vb) v(xrise.xdut.xpair.vlo) v(xrise.xdut.xpair.vce) v(xrise.xdut.xpair.vlob) v(xrise.xdut.xpair.vef) v(xrise.xdut.xpair.vlq)
wrdata enable_stiff.txt i(vsups) i(vends) v(xstiff.xdut.xpair.vb) v(xstiff.xdut.xpair.vlo) v(xstiff.xdut.xpair.vce) v(xstiff.xdut.xpair.vlob) v(xstiff.xdut.xpair.vef) v(xstiff.xdut.xpair.vlq)
.endc
* The base resistances of the disabled units are the single mixer's
* disabled-state record, which the pair's rows do not use
.include $ROOT/benches/enable_vce.inc
.end
