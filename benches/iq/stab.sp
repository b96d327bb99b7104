frieze_iq beta-helper loop: loop gain, AC peaking and step at IREF
* ----------------------------------------------------------------------------
* stab.sp    loop opened at the helper base, IF ports open and terminated
* ----------------------------------------------------------------------------
.include $ROOT/cells/frieze_iq.sp

* EN driver, 20 ohm, then stiff
.param ren = 20

* The pair with the helper base as a port, under the top cell's own
* instance name, so the thermal nodeset's names hold
.subckt iq_probed VCC VEE VEELO EN IREF XH IFIP IFIM IFQP IFQM LO RF
xpair VCC VEE VEELO EN IREF XH IFIP IFIM IFQP IFQM LO RF iq_pair
.ends iq_probed

* ============================================================================
* One part on its own rail
* ============================================================================

* Every part has its own supply source, so the AC drive of one part never
* reaches another through a shared rail
.subckt board IREF XH IP IM QP QM
vsup  rail 0    {vdd}
rpkg  rail vpk  0.1
lpkg  vpk  vcc  1n
rend  rail en   {ren}
lvee  vee  0    0.1n
lvlo  veelo 0   0.1n
iref  rail IREF 200u
rref  rail IREF 1meg
rlo   lo   0    50
rrf   rf   0    50
xdut  vcc vee veelo en IREF XH IP IM QP QM lo rf iq_probed

* Thermal nodes start at ambient and the LO paths near their bias, or the
* operating point at 85 C falls back on gmin stepping (design note on the
* operating-point NaN)
.include $ROOT/benches/iq/thermal_nodeset.inc
.include $ROOT/benches/iq/path_nodeset.inc
.ends board

* IF ports terminated by 2 x 50 ohm each through the board capacitors
.subckt board_term IREF XH
rifip ip   bip  50
rifim im   bim  50
rifqp qp   bqp  50
rifqm qm   bqm  50
cifip bip  0    1n
cifim bim  0    1n
cifqp bqp  0    1n
cifqm bqm  0    1n
xpart IREF XH ip im qp qm board
.ends board_term

* IF ports open
.subckt board_open IREF XH
xpart IREF XH ip im qp qm board
.ends board_open

.include $ROOT/benches/stab_injection.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
foreach driver 20 1e-3
  alterparam ren = $driver
  reset
  if $driver = 20
    set suffix = ""
  else
    set suffix = "_stiff"
  end
  ac dec 40 1e6 10e9
  let open_vb = mag(v(xopen.xpart.xdut.xpair.vb))
  let term_vb = mag(v(xterm.xpart.xdut.xpair.vb))
  wrdata stab_ac{$suffix}.txt open_vb term_vb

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
  wrdata stab_loop{$suffix}.txt tv_open_re tv_open_im tv_term_re tv_term_im ti_open_re ti_open_im ti_term_re ti_term_im

  * Step overshoot with the 20 ohm driver alone, as a cross-check; no LO
  * runs, and a 0.1 ns step as in the mixer's stab bench
  if $driver = 20
    tran 0.1n 80n
    let open_vb = v(xopen.xpart.xdut.xpair.vb)
    let term_vb = v(xterm.xpart.xdut.xpair.vb)
    wrdata stab_step.txt open_vb term_vb
  end
  destroy all
end
.endc
.end
