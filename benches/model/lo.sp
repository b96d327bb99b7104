frieze_upmix model LO drive: gain and LO feedthrough against LO power
* ----------------------------------------------------------------------------
* lo.sp    model at the acceptance IF drive, LO power swept
* ----------------------------------------------------------------------------
.include model_card.inc

* IF, -20 dBm available from 2 x 50 ohm
.param pif = -20
.param aif = {sqrt(8*100*1e-3*10**(pif/10))/2}
* The IF starts at the phase that leaves no offset on the 1 nF board coupling
* (100 ohm, 100 ns). The model turns an IF offset into LO at its output with
* the full conversion gain, and a decaying offset would stand in for the LO
* feedthrough that the fit gave it.
.param phif = {-57.29578*atan(1/(6.2831853*100e6*100e-9))}
vifp  sifp 0    dc 0 sin(0 {aif}  100e6 0 0 {phif})
vifm  sifm 0    dc 0 sin(0 {-aif} 100e6 0 0 {phif})
rifp  sifp bifp 50
rifm  sifm bifm 50
cifp  bifp ifp  1n
cifm  bifm ifm  1n

* LO from 50 ohm, swept by the control block
.param plo = -3
.param alo = {sqrt(8*50*1e-3*10**(plo/10))}
vlos  slo  0    dc 0 sin(0 {alo} 1.8e9)
rlos  slo  blo  50
clos  blo  lo   1n

* RF load
rload rf   0    50

nmix  ifp  ifm  lo   rf   upmix

.save v(rf) v(sifp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
let step = 0
foreach power -6 -4.5 -3 -1.5 0
  alterparam plo = $power
  reset
  tran 2p 30n 0 5p
  wrdata model_lo_{$&step}.txt v(rf) v(sifp)
  let step = step + 1
  destroy all
end
.endc
.end
