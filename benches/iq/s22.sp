frieze_iq output reflection with the LO running
* ----------------------------------------------------------------------------
* s22.sp    five test tones into the RF port, IF ports terminated
* ----------------------------------------------------------------------------
.include $ROOT/cells/frieze_iq.sp
.include $ROOT/benches/iq/board.inc

* Test wave of -30 dBm a tone from the 50 ohm port, tones clear of the LO
* images, with the IF sources at zero
.param ptest = -30
.param atest = {sqrt(8*50*1e-3*10**(ptest/10))}
vtest1 stest1 0      dc 0 sin(0 {atest} 1.65e9)
vtest2 stest2 stest1 dc 0 sin(0 {atest} 1.75e9)
vtest3 stest3 stest2 dc 0 sin(0 {atest} 1.90e9)
vtest4 stest4 stest3 dc 0 sin(0 {atest} 2.00e9)
vtest5 stest  stest4 dc 0 sin(0 {atest} 2.10e9)
rtest  stest  prt    50
vport  prt    rf     0

xdut  vcc vee veelo en iref ifip ifim ifqp ifqm lo rf frieze_iq

.include $ROOT/benches/iq/thermal_nodeset.inc
.include $ROOT/benches/iq/path_nodeset.inc

* Both ends of the EN driver's range
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
alterparam pif = -200
reset
tran 2p 35n 0 10p
wrdata s22.txt v(rf) i(vport)
destroy all
alterparam ren = 1e-3
reset
tran 2p 35n 0 10p
wrdata s22_stiff.txt v(rf) i(vport)
.endc
.end
