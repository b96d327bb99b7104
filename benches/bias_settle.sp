frieze_upmix bias bank: VB settling after EN rises
* ----------------------------------------------------------------------------
* bias_settle.sp    bias bank alone with stand-ins of the blocks it feeds
* ----------------------------------------------------------------------------

* Supply, package and reference
vsup  rail  0     {vdd}
rpkg  rail  vpk   0.1
lpkg  vpk   vcc   1n
lvee  vee   0     0.1n
iref  rail  iref  200u

* EN from the rail through the 20 ohm driver, rising at 50 ns
ven   end   0     pulse(0 {vdd} 50n 1n 1n 10u 20u)
rend  end   en    20

xdut  vcc vee en iref iref vb vlo vce vlob vef bias

* ============================================================================
* Loads
* ============================================================================

* VB: the IF terminations to the board's 1 nF coupling capacitors, 50 ohm
* each to ground, and the twelve Gm bases of each side as the resistor that
* draws their 3.6 uA at 0.95 V (tt)
rtp   vb    ifp   50
rtm   vb    ifm   50
cifp  ifp   bifp  1n
cifm  ifm   bifm  1n
rifp  bifp  0     50
rifm  bifm  0     50
rgmp  ifp   0     270k
rgmm  ifm   0     270k

* VLO: the LO buffer's 2 kohm base feed, its four bases (7.8 uA at 1.73 V)
* and its 2 pF input coupling
rlb   vlo   lb    2k
rlbb  lb    0     220k
clb   lb    0     2p

* VCE: the balun CE's 2 kohm feed, eight bases (16.5 uA at 1.04 V), 2 pF
rceb  vce   ceb   2k
rcebb ceb   0     63k
cceb  ceb   0     2p

* VLOB: the quad base bias (2 x 2 kohm), twelve bases a side (3.5 uA at
* 1.74 V), 2 pF on LOP and 10 pF on LOM
rlop  vlob  lop   2k
rlom  vlob  lom   2k
rlopb lop   0     491k
rlomb lom   0     491k
clop  lop   0     2p
clom  lom   0     10p

* VEF: the EF's 2 kohm feed, eight bases (16.6 uA at 2.14 V), 2 pF
refb  vef   efb   2k
refbb efb   0     129k
cefb  efb   0     2p

.control
set num_threads=1
option noinit
tran 0.5n 2500n 0 1n

* Levels before EN and over the last 10 % of the record
meas tran vb_start avg v(vb) from=40n to=50n
meas tran vb_final avg v(vb) from=2250n to=2500n
meas tran vlo_final avg v(vlo) from=2250n to=2500n
meas tran vce_final avg v(vce) from=2250n to=2500n
meas tran vlob_final avg v(vlob) from=2250n to=2500n
meas tran vef_final avg v(vef) from=2250n to=2500n

* Last sample outside 1 % of the step after EN rises, then the band
* crossing between it and the next sample. No figure is printed, so the row
* fails, when VB never leaves the band, is still outside it at the end of the
* record, or settles inside the window of its final value.
let band = 0.01 * abs(vb_final - vb_start)
let error = abs(v(vb) - vb_final)
let outside = (error gt band) * (time gt 50n)
let last = length(time) - 1
let index = vecmax(outside * vector(length(time)))
if outside[last] > 0
  echo "VB is outside the 1 % band at the end of the record"
else
  if index = 0
    echo "VB never leaves the 1 % band after EN rises"
  else
    let next = index + 1
    let before = error[index] - band
    let after = band - error[next]
    let crossing = time[index] + (time[next] - time[index]) * before / (before + after)
    if crossing > 2250n
      echo "VB settles inside the window of its final value"
    else
      let vb_settle_ns = (crossing - 50n) * 1e9
      echo "vb_settle_ns = $&vb_settle_ns"
    end
  end
end
.endc
.end
