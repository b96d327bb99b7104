frieze_upmix absolute maximum drive: IF and LO power swept up to 1.5 V of Vce
* ----------------------------------------------------------------------------
* absmax.sp    largest Vce against IF and LO drive, stiff EN driver
* ----------------------------------------------------------------------------
.include $ROOT/cells/frieze_upmix.sp
.include $ROOT/benches/vce_probes.inc

* Supply rail and package
* EN is driven stiffly, the end of its range that gives the larger Vce
vsup  rail 0    {vdd}
rpkg  rail vpk  0.1
lpkg  vpk  vcc  1n
rend  rail en   1e-3
iref  rail iref 200u
rref  rail iref 1meg

* Package grounds
lvee  vee  0    0.1n
lvlo  veelo 0   0.1n

* IF from 2 x 50 ohm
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

* LO from 50 ohm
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* IF power a tone with the LO at -3 dBm
let step = 0
foreach drive -20 -10 -6 -4 -2 0 2 4 6 8 10 12 14
  alterparam pif = $drive
  alterparam plo = -3
  reset
  ac lin 1 100e6 100e6
  let hp = v(bifp) - v(ifp)
  let hm = v(bifm) - v(ifm)
  let icp = aif * (imag(hp))
  let icm = aif * (imag(hm))
  alterparam icp = $&icp
  alterparam icm = $&icm
  reset
  tran 2p 30n 0 5p
  echo "absmax_if_step_{$&step} = $drive"
  wrdata absmax_if_{$&step}.txt v(rf) v(sifp)
  wrdata absmax_if_vce_{$&step}.txt $vce_vectors
  let step = step + 1
  destroy all
end

* LO power with the IF at -20 dBm a tone
let step = 0
foreach drive -3 0 3 6 8 10 12 14 16 18
  alterparam pif = -20
  alterparam plo = $drive
  reset
  ac lin 1 100e6 100e6
  let hp = v(bifp) - v(ifp)
  let hm = v(bifm) - v(ifm)
  let icp = aif * (imag(hp))
  let icm = aif * (imag(hm))
  alterparam icp = $&icp
  alterparam icm = $&icm
  reset
  tran 2p 30n 0 5p
  echo "absmax_lo_step_{$&step} = $drive"
  wrdata absmax_lo_{$&step}.txt v(rf) v(slo)
  wrdata absmax_lo_vce_{$&step}.txt $vce_vectors
  let step = step + 1
  destroy all
end
.endc
.end
