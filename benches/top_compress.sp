frieze_upmix compression headroom on the whole extracted part
* ----------------------------------------------------------------------------
* top_compress.sp    Vce with the output near -4 dBm, whole part extracted
* ----------------------------------------------------------------------------
.include $ROOT/cells/frieze_upmix.sp
.include $ROOT/cells/bias.sp
.include $ROOT/cells/lo_buffer.sp
.include $ROOT/benches/top_vce_probes.inc

* Supply rail and package
* The EN driver is 20 ohm here; make crossings also runs it stiff (ren)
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
* Coupling capacitors start at their steady state, as in compress.sp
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
let step = 0
foreach drive -8 -7 -6 -5 -4 -3 -2
  alterparam pif = $drive
  reset
  ac lin 1 100e6 100e6
  let hp = v(bifp) - v(ifp)
  let hm = v(bifm) - v(ifm)
  let icp = aif * (imag(hp))
  let icm = aif * (imag(hm))
  alterparam icp = $&icp
  alterparam icm = $&icm
  reset
  tran 2p 20n 0 5p
  wrdata compress_{$&step}.txt v(rf) v(sifp)
  wrdata compress_vce_{$&step}.txt $vce_vectors
  let step = step + 1
  destroy all
end
.endc
.end
