frieze_upmix beta-helper loop: loop gain, AC peaking and step at IREF
* ----------------------------------------------------------------------------
* stab.sp    loop opened at the helper base, IF port open and terminated
* ----------------------------------------------------------------------------
.include $ROOT/cells/frieze_upmix.sp

* Top cell with the helper base as a port
* Same blocks and wiring as frieze_upmix, so the loop can be opened at XH
.subckt upmix_probed VCC VEE VEELO EN IREF XH IFP IFM LO RF
xbias VCC VEE EN IREF XH VB VLO VCE VLOB VEF bias
xbuf  VCC VEE VEELO LO VLO LOP lo_buffer
xcore VCC VEE IFP IFM VB LOP VLOB VEF VCE RF core
xcd1  VCC VEE cap_cmim w=57.7e-6 l=57.7e-6
xcd2  VCC VEE cap_cmim w=57.7e-6 l=57.7e-6
xcd3  VCC VEE cap_cmim w=57.7e-6 l=57.7e-6
xcd4  VCC VEE cap_cmim w=57.7e-6 l=57.7e-6
xcd5  VCC VEE cap_cmim w=57.7e-6 l=57.7e-6
xcd6  VCC VEE cap_cmim w=57.7e-6 l=57.7e-6
xcd7  VCC VEE cap_cmim w=57.7e-6 l=57.7e-6
xcd8  VCC VEE cap_cmim w=57.7e-6 l=57.7e-6
.ends upmix_probed

* ============================================================================
* One part on its own rail
* ============================================================================

* Every part has its own supply source, so the AC drive of one part never
* reaches another through a shared rail
.subckt board IREF XH PIF MIF
vsup  rail 0    {vdd}
rpkg  rail vpk  0.1
lpkg  vpk  vcc  1n
rend  rail en   20
lvee  vee  0    0.1n
lvlo  veelo 0   0.1n
iref  rail IREF 200u
rref  rail IREF 1meg
rlo   lo   0    50
rrf   rf   0    50
xdut  vcc vee veelo en IREF XH PIF MIF lo rf upmix_probed

* Thermal nodes start at ambient and every net of the part at its typical
* operating point, or the operating point at 85 C falls back on gmin
* stepping (design note on the operating-point NaN)
.include $ROOT/benches/thermal_nodeset.inc
.include $ROOT/benches/start_nodeset.inc
.ends board

* IF port terminated by 2 x 50 ohm through the board capacitors
.subckt board_term IREF XH
rifp  pif  bifp 50
rifm  mif  bimf 50
cifp  bifp 0    1n
cifm  bimf 0    1n
xpart IREF XH pif mif board
.ends board_term

* IF port open
.subckt board_open IREF XH
xpart IREF XH pif mif board
.ends board_open

.include $ROOT/benches/stab_injection.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
ac dec 40 1e6 10e9
let open_vb = mag(v(xopen.xpart.xdut.vb))
let term_vb = mag(v(xterm.xpart.xdut.vb))
wrdata stab_ac.txt open_vb term_vb

* return over forward voltage, return over forward current
let tv_open = -v(rvo)/v(xvo)
let tv_term = -v(rvt)/v(xvt)
let ti_open = i(vpio)/(1 - i(vpio))
let ti_term = i(vpit)/(1 - i(vpit))
let tv_open_re = real(tv_open)
let tv_open_im = imag(tv_open)
let tv_term_re = real(tv_term)
let tv_term_im = imag(tv_term)
let ti_open_re = real(ti_open)
let ti_open_im = imag(ti_open)
let ti_term_re = real(ti_term)
let ti_term_im = imag(ti_term)
wrdata stab_loop.txt tv_open_re tv_open_im tv_term_re tv_term_im ti_open_re ti_open_im ti_term_re ti_term_im
* The step's overshoot: no LO runs here, and a 0.1 ns step reads the step
* margins within 0.03 degrees of a 20 ps step at tt in a fifth of the time
tran 0.1n 80n
let open_vb = v(xopen.xpart.xdut.vb)
let term_vb = v(xterm.xpart.xdut.vb)
wrdata stab_step.txt open_vb term_vb
.endc
.end
