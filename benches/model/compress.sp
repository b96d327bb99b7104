frieze_upmix model compression: IF power sweep on the behavioural model
* ----------------------------------------------------------------------------
* compress.sp    model gain against IF drive, as the transistor sweep
* ----------------------------------------------------------------------------
.include model_card.inc

* IF from 2 x 50 ohm, swept by the control block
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
foreach drive -20 -14 -10 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3
  alterparam pif = $drive
  reset
  * The sweep reads 10 to 20 ns; the first step runs on to 30 ns for the
  * LO feedthrough over tran's window (design note on the compression window)
  if step = 0
    tran 2p 30n 0 5p
  else
    tran 2p 20n 0 5p
  end
  wrdata model_compress_{$&step}.txt v(rf) v(sifp)
  let step = step + 1
  destroy all
end
.endc
.end
