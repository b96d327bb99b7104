frieze_upmix compression: IF power sweep to past 1 dB compression
* ----------------------------------------------------------------------------
* compress.sp    gain and Vce against IF drive, one deck
* ----------------------------------------------------------------------------
.include $ROOT/cells/frieze_upmix.sp
.include $ROOT/benches/vce_probes.inc
.include $ROOT/benches/compress_board.inc

* Thermal nodes start at ambient and every net of the part at its typical
* operating point, or the operating point at 85 C falls back on gmin
* stepping (design note on the operating-point NaN)
.include $ROOT/benches/thermal_nodeset.inc
.include $ROOT/benches/start_nodeset.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
let step = 0
foreach drive -20 -14 -10 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3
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
  * The sweep reads 10 to 20 ns; the first step runs on to 30 ns for the
  * LO feedthrough over tran's window (design note on the compression window)
  if step = 0
    tran 2p 30n 0 5p
  else
    tran 2p 20n 0 5p
  end
  wrdata compress_{$&step}.txt v(rf) v(sifp)
  wrdata compress_vce_{$&step}.txt $vce_vectors
  let step = step + 1
  destroy all
end
.endc
.end
