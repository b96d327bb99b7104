frieze_iq single sideband under mismatch: suppression and LO leakage
* ----------------------------------------------------------------------------
* ssb_mismatch.sp    acceptance drive alone, one mismatch sample a run
* ----------------------------------------------------------------------------
.include $ROOT/cells/frieze_iq.sp
.include $ROOT/benches/iq/vce_probes.inc
.include $ROOT/benches/iq/board.inc

rload rf   0    50

xdut  vcc vee veelo en iref ifip ifim ifqp ifqm lo rf frieze_iq

.include $ROOT/benches/iq/thermal_nodeset.inc
.include $ROOT/benches/iq/path_nodeset.inc
.include $ROOT/benches/iq/start.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
tran 2p 20n 0 10p
wrdata ssb_0.txt v(rf) i(vsup) v(slo)
wrdata ssb_vce_0.txt $vce_vectors
.endc
.end
