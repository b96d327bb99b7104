lo_buffer LO peak: 1.8 GHz amplitude at LOP into the quad's load
* ----------------------------------------------------------------------------
* lo_peak.sp    LO buffer alone at the acceptance LO drive
* ----------------------------------------------------------------------------

* Supply and package
vsup  rail 0    {vdd}
rpkg  rail vpk  0.1
lpkg  vpk  vcc  1n
lvee  vee  0    0.1n
lvlo  veelo 0   0.1n

* Bias lines
* vlo and vlob are the bias bank's VLO and VLOB at each corner, from its
* operating point in the whole part with EN through 20 ohm
vvlo  vlo  0    {vlo}
vvlob vlob 0    {vlob}

* LO, -3 dBm available from 50 ohm
.param plo = -3
.param alo = {sqrt(8*50*1e-3*10**(plo/10))}
vlos  slo  0    dc 0 sin(0 {alo} 1.8e9)
rlos  slo  blo  50
clos  blo  lo   1n

* Quad load
* 2 kohm base feed to VLOB and 89 fF, of which 48 fF are the twelve LOP
* units at the switching point (small-signal, LOM held) and 41 fF the LOP
* wiring of the extracted core
rlop  lop  vlob 2k
clop  lop  0    89f

xdut  vcc vee veelo lo vlo lop lo_buffer

* 1.8 GHz component over 18 whole periods from 10 ns
bcos  mc   0    v = v(lop) * cos(2 * pi * 1.8e9 * time)
bsin  ms   0    v = v(lop) * sin(2 * pi * 1.8e9 * time)
.save v(lop) v(mc) v(ms)

.control
set num_threads=1
option noinit
tran 2p 20n 0 2p
meas tran lop_cos integ v(mc) from=10n to=20n
meas tran lop_sin integ v(ms) from=10n to=20n
let lo_peak_v = 2 / 10e-9 * sqrt(lop_cos^2 + lop_sin^2)
print lo_peak_v
.endc
.end
