frieze_upmix LO sweep: conversion gain and LO leakage against LO frequency
* ----------------------------------------------------------------------------
* losweep.sp    tran drive with the LO stepped 1.70 to 1.90 GHz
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
* 0.1 nH on each ground pin: the LO return stays off the RF load's ground
lvee  vee  0    0.1n
lvlo  veelo 0   0.1n

* IF, -20 dBm available from 2 x 50 ohm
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

* LO, -3 dBm available from 50 ohm, frequency stepped by the control block
.param plo = -3
.param flo = 1.8e9
.param alo = {sqrt(8*50*1e-3*10**(plo/10))}
vlos  slo  0    dc 0 sin(0 {alo} {flo})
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

* Saved vectors
* Only the RF output and the LO EMF are kept. The EMF lets the post check
* that each step ran at its intended LO frequency.
.save v(rf) v(slo) v(bifp) v(ifp) v(bifm) v(ifm)

* Every tone of every step lies on a 50 MHz grid. The post reads a 20 ns
* window from 15 ns, centred on tran's, because the LO leakage still drifts.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
let step = 0
foreach freq 1.70e9 1.75e9 1.80e9 1.85e9 1.90e9
  alterparam flo = $freq
  reset
  ac lin 1 100e6 100e6
  let hp = v(bifp) - v(ifp)
  let hm = v(bifm) - v(ifm)
  let icp = aif * (imag(hp))
  let icm = aif * (imag(hm))
  alterparam icp = $&icp
  alterparam icm = $&icm
  reset
  tran 2p 35n 0 5p
  wrdata losweep_{$&step}.txt v(rf) v(slo)
  let step = step + 1
  destroy all
end
.endc
.end
