frieze_iq single sideband: gain, sideband suppression, LO leakage, Vce and power
* ----------------------------------------------------------------------------
* ssb.sp    I and Q at the acceptance drive, LO frequency steps
* ----------------------------------------------------------------------------
.include $ROOT/cells/frieze_iq.sp
.include $ROOT/benches/iq/vce_probes.inc
.include $ROOT/benches/iq/board.inc

rload rf   0    50

xdut  vcc vee veelo en iref ifip ifim ifqp ifqm lo rf frieze_iq

* Thermal nodes at ambient and the LO paths near their bias at the start
* (design note on the operating-point NaN)
.include $ROOT/benches/iq/thermal_nodeset.inc
.include $ROOT/benches/iq/path_nodeset.inc
.include $ROOT/benches/iq/start.inc

* Steps: LO at 1.8, 1.7 and 1.9 GHz with the 20 ohm EN driver, then 1.8 GHz
* with the stiff one. Every step's tones fall on a 100 MHz grid, so the 10 ns
* window is coherent
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
let step = 0
foreach flo 1.8e9 1.7e9 1.9e9
  alterparam flo = $flo
  reset
  tran 2p 20n 0 10p
  wrdata ssb_{$&step}.txt v(rf) i(vsup) v(slo)
  wrdata ssb_vce_{$&step}.txt $vce_vectors
  let step = step + 1
  destroy all
end
alterparam flo = 1.8e9
alterparam ren = 1e-3
reset
tran 2p 20n 0 10p
wrdata ssb_stiff.txt v(rf) i(vsup) v(slo)
wrdata ssb_vce_stiff.txt $vce_vectors
.endc
.end
