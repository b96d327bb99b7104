frieze_iq compression: I and Q power sweep to past 1 dB compression
* ----------------------------------------------------------------------------
* compress.sp    upper sideband against one channel's available power
* ----------------------------------------------------------------------------
.include $ROOT/cells/frieze_iq.sp
.include $ROOT/benches/iq/vce_probes.inc
.include $ROOT/benches/iq/board.inc

rload rf   0    50

xdut  vcc vee veelo en iref ifip ifim ifqp ifqm lo rf frieze_iq

.include $ROOT/benches/iq/thermal_nodeset.inc
.include $ROOT/benches/iq/path_nodeset.inc

* Both channels step together. Each step reads 10 to 20 ns, with the
* coupling capacitors started at their steady state for its drive (design
* note on the compression window)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
let step = 0
foreach drive -20 -8 -4 -2 -1 0 1 2
  alterparam pif = $drive
  reset
  ac lin 1 100e6 100e6
  let icip = aif * imag(v(bifip) - v(ifip))
  let icim = aif * imag(v(bifim) - v(ifim))
  let icqp = aif * imag(v(bifqp) - v(ifqp))
  let icqm = aif * imag(v(bifqm) - v(ifqm))
  alterparam icip = $&icip
  alterparam icim = $&icim
  alterparam icqp = $&icqp
  alterparam icqm = $&icqm
  reset
  tran 2p 20n 0 10p
  wrdata compress_{$&step}.txt v(rf) v(sifip)
  wrdata compress_vce_{$&step}.txt $vce_vectors
  let step = step + 1
  destroy all
end
.endc
.end
