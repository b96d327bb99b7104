* ----------------------------------------------------------------------------
* compress_board.inc    board of the compression sweeps
* ----------------------------------------------------------------------------

* Supply rail and package
* ren is the EN driver, 20 ohm unless a record sets it stiff
.param ren = 20
vsup  rail 0    {vdd}
rpkg  rail vpk  0.1
lpkg  vpk  vcc  1n
rend  rail enp  {ren}
vend  enp  en   0
iref  rail iref 200u
rref  rail iref 1meg

* Package grounds
lvee  vee  0    0.1n
lvlo  veelo 0   0.1n

* IF from 2 x 50 ohm, swept by the control block
.param pif = -20
.param aif = {sqrt(8*100*1e-3*10**(pif/10))/2}
vifp  sifp 0    dc 0 ac 1 sin(0 {aif}  100e6)
vifm  sifm 0    dc 0 ac 1 180 sin(0 {-aif} 100e6)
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
