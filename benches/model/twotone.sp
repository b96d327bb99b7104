frieze_upmix model two-tone: IF tones at 99 and 101 MHz over 1 us
* ----------------------------------------------------------------------------
* twotone.sp    model third-order products against drive
* ----------------------------------------------------------------------------
.include model_card.inc

* Two IF tones from 2 x 50 ohm, swept per tone by the control block
.param pif = -20
.param aif = {sqrt(8*100*1e-3*10**(pif/10))/2}
* The IF starts at the phase that leaves no offset on the 1 nF board coupling
* (100 ohm, 100 ns). The model turns an IF offset into LO at its output with
* the full conversion gain, and a decaying offset would stand in for the LO
* feedthrough that the fit gave it.
.param ph1 = {-57.29578*atan(1/(6.2831853*99e6*100e-9))}
.param ph2 = {-57.29578*atan(1/(6.2831853*101e6*100e-9))}
vifp1 sifp mifp dc 0 sin(0 {aif}  99e6  0 0 {ph1})
vifp2 mifp 0    dc 0 sin(0 {aif}  101e6 0 0 {ph2})
vifm1 sifm mifm dc 0 sin(0 {-aif} 99e6  0 0 {ph1})
vifm2 mifm 0    dc 0 sin(0 {-aif} 101e6 0 0 {ph2})
rifp  sifp bifp 50
rifm  sifm bifm 50
cifp  bifp ifp  1n
cifm  bifm ifm  1n

* LO, -3 dBm available from 50 ohm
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
foreach drive -30 -25 -20 -15 -10 -5
  alterparam pif = $drive
  reset
  tran 4p 1.02u 0 4p
  wrdata model_twotone_{$&step}.txt v(rf) v(sifp)
  let step = step + 1
  destroy all
end
.endc
.end
