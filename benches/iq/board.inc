* ----------------------------------------------------------------------------
* board.inc    supply, drives and load of the quadrature pair
* ----------------------------------------------------------------------------

* Supply rail and package
* One rail source feeds VCC, EN and the reference, so its mean current is
* the whole power drawn from the bench. ren is the EN driver, 20 ohm or a
* stiff 1 mohm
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

* I and Q IF, -20 dBm available each from 2 x 50 ohm
* Q lags I by 90 degrees, which puts the upper sideband at the RF port
.param pif = -20
.param aif = {sqrt(8*100*1e-3*10**(pif/10))/2}
vifip sifip 0   dc 0 ac 1 sin(0 {aif}  100e6)
vifim sifim 0   dc 0 ac 1 180 sin(0 {-aif} 100e6)
vifqp sifqp 0   dc 0 ac 1 -90 sin(0 {aif}  100e6 0 0 -90)
vifqm sifqm 0   dc 0 ac 1 90 sin(0 {-aif} 100e6 0 0 -90)
rifip sifip bifip 50
rifim sifim bifim 50
rifqp sifqp bifqp 50
rifqm sifqm bifqm 50
cifip bifip ifip 1n
cifim bifim ifim 1n
cifqp bifqp ifqp 1n
cifqm bifqm ifqm 1n

* Coupling capacitors start at their steady state: the control block sets
* each source-side start from an AC run at the IF tone
.param icip = 0
.param icim = 0
.param icqp = 0
.param icqm = 0
.csparam aif = {aif}
.ic v(bifip)={icip} v(bifim)={icim} v(bifqp)={icqp} v(bifqm)={icqm}

* LO from 50 ohm
.param plo = -3
.param flo = 1.8e9
.param alo = {sqrt(8*50*1e-3*10**(plo/10))}
vlos  slo  0    dc 0 sin(0 {alo} {flo})
rlos  slo  blo  50
clos  blo  lo   1n
