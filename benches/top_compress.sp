frieze_upmix compression headroom on the whole extracted part
* ----------------------------------------------------------------------------
* top_compress.sp    Vce with the output near -4 dBm, whole part extracted
* ----------------------------------------------------------------------------
.include $ROOT/cells/frieze_upmix.sp
.include $ROOT/cells/bias.sp
.include $ROOT/cells/lo_buffer.sp
.include $ROOT/benches/top_vce_probes.inc
.include $ROOT/benches/compress_board.inc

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
