frieze_upmix output reflection with the LO running
* ----------------------------------------------------------------------------
* s22.sp    five-tone test wave from the 50 ohm port
* ----------------------------------------------------------------------------
.include $ROOT/cells/frieze_upmix.sp

* Supply rail and package
vsup  rail 0    {vdd}
rpkg  rail vpk  0.1
lpkg  vpk  vcc  1n
rend  rail en   20
iref  rail iref 200u
rref  rail iref 1meg

* Package grounds
* 0.1 nH on each ground pin: the LO return stays off the RF load's ground
lvee  vee  0    0.1n
lvlo  veelo 0   0.1n

* IF terminated, no drive
rifp  ifp  bifp 50
rifm  ifm  bifm 50
cifp  bifp 0    1n
cifm  bifm 0    1n

* LO, -3 dBm available from 50 ohm
.param plo = -3
.param alo = {sqrt(8*50*1e-3*10**(plo/10))}
vlos  slo  0    dc 0 sin(0 {alo} 1.8e9)
rlos  slo  blo  50
clos  blo  lo   1n

* Test wave, -30 dBm available a tone from the 50 ohm port
* The tones sit on a 50 MHz grid, and none of them lands on the LO or on
* another tone's image about it (2 f_LO - f: 1.95, 1.85, 1.70, 1.60 and
* 1.50 GHz). The post reads a 20 ns window from 15 ns. vport reads the
* current into the RF pin.
.param ptest = -30
.param atest = {sqrt(8*50*1e-3*10**(ptest/10))}
vtest1 stest1 0      dc 0 sin(0 {atest} 1.65e9)
vtest2 stest2 stest1 dc 0 sin(0 {atest} 1.75e9)
vtest3 stest3 stest2 dc 0 sin(0 {atest} 1.90e9)
vtest4 stest4 stest3 dc 0 sin(0 {atest} 2.00e9)
vtest5 stest  stest4 dc 0 sin(0 {atest} 2.10e9)
rtest  stest  prt    50
vport  prt    rf     0

xdut  vcc vee veelo en iref ifp ifm lo rf frieze_upmix

* Thermal nodes start at ambient and every net of the part at its typical
* operating point, or the operating point at 85 C falls back on gmin
* stepping (design note on the operating-point NaN)
.include $ROOT/benches/thermal_nodeset.inc
.include $ROOT/benches/start_nodeset.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
tran 2p 35n 0 5p
wrdata s22.txt v(rf) i(vport)
.endc
.end
