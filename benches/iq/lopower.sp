frieze_iq single sideband at LO -6 and 0 dBm
* ----------------------------------------------------------------------------
* lopower.sp    I and Q at the acceptance drive, LO power steps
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

* LO at 1.8 GHz, -6 and then 0 dBm, with the 20 ohm EN driver
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
let step = 0
foreach plo -6 0
  alterparam plo = $plo
  reset
  tran 2p 20n 0 10p
  wrdata ssb_{$&step}.txt v(rf) i(vsup) v(slo)
  wrdata ssb_vce_{$&step}.txt $vce_vectors
  let step = step + 1
  destroy all
end
.endc
.end
