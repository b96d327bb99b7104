frieze_upmix two-tone: IF tones at 95 and 105 MHz over one 200 ns window
* ----------------------------------------------------------------------------
* twotone.sp    third-order products at the RF port
* ----------------------------------------------------------------------------
.include $ROOT/cells/frieze_upmix.sp

* Supply rail and package
vsup  rail 0    {vdd}
rpkg  rail vpk  0.1
lpkg  vpk  vcc  1n
rend  rail enp  20
vend  enp  en   0
iref  rail iref 200u
rref  rail iref 1meg

* Package grounds
lvee  vee  0    0.1n
lvlo  veelo 0   0.1n

* IF, two tones of -20 dBm available each from 2 x 50 ohm
* Every product lies on a 5 MHz grid, so the 200 ns window is coherent
.param pif = -20
.param aif = {sqrt(8*100*1e-3*10**(pif/10))/2}
vifp1 sifp mifp dc 0 ac 1 sin(0 {aif}  95e6)
vifp2 mifp 0    dc 0 sin(0 {aif}  105e6)
vifm1 sifm mifm dc 0 ac 1 180 sin(0 {-aif} 95e6)
vifm2 mifm 0    dc 0 sin(0 {-aif} 105e6)
rifp  sifp bifp 50
rifm  sifm bifm 50
cifp  bifp ifp  1n
cifm  bifm ifm  1n
* Coupling capacitors start at their steady state. An AC run at the IF
* tones gives each capacitor's voltage phasor, and the control block sets
* the source side to the sum of the tones' sines at t = 0, while the
* operating point holds the pin side at VB
.param icp = 0
.param icm = 0
.csparam aif = {aif}
.ic v(bifp)={icp} v(bifm)={icm}

* LO, -3 dBm available from 50 ohm
.param plo = -3
.param alo = {sqrt(8*50*1e-3*10**(plo/10))}
vlos  slo  0    dc 0 sin(0 {alo} 1.8e9)
rlos  slo  blo  50
clos  blo  lo   1n

* RF load
rload rf   0    50

xdut  vcc vee veelo en iref ifp ifm lo rf frieze_upmix

* Thermal nodes start at ambient and every net of the part at its typical
* operating point, or the operating point at 85 C falls back on gmin
* stepping (design note on the operating-point NaN)
.include $ROOT/benches/thermal_nodeset.inc
.include $ROOT/benches/start_nodeset.inc

.save v(rf) v(sifp) v(mifp) v(bifp) v(ifp) v(bifm) v(ifm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
ac lin 3 95e6 105e6
let hp = v(bifp) - v(ifp)
let hm = v(bifm) - v(ifm)
let icp = aif * (imag(hp[0]) + imag(hp[2]))
let icm = aif * (imag(hm[0]) + imag(hm[2]))
alterparam icp = $&icp
alterparam icm = $&icm
reset
tran 4p 220n 0 4p
wrdata twotone.txt v(rf) v(sifp) v(mifp)
.endc
.end
