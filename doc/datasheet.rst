======================
frieze-upmix datasheet
======================

1. Description
==============

frieze-upmix is a 1.9 GHz up-conversion mixer for the transmit path of a
small-cell radio, built on IHP SG13G2 from npn13G2, rppd, rsil and cap_cmim
only. A 100 MHz differential IF drives an emitter-degenerated transconductor
of twelve units a side. A switching quad multiplies it by the 1.8 GHz LO,
which is applied single-ended and buffered on chip. A push-pull active balun
turns the quad's differential output into a single-ended 50 ohm RF output.
Its emitter follower (EF) pushes the output node from OUTP, and its
degenerated common-emitter stage (CE) pulls it from the midpoint of the OUTM
load, so the LO common mode that the single-ended LO drive leaves on both
core outputs cancels at the node. A bias bank with a beta-helper mirror sets
every level from a 200 uA reference and switches the part off when EN is
low or open. A delta-Vbe sink in it lowers the quad's base level as the
temperature rises, so the quad's headroom follows its own Vbe.

The block diagram below shows the signal path and the bias lines.

.. code-block:: text

                 VCC                                      VCC             VCC
                  |                                        |               |
    LO ─┬─[39R]─┬─[Cin]─► lo_buffer ─[Cout]─ LOP ─►┌──────────────┐ 2 x RL/2   [Rcef]─┤10 pF
        │      [11R]      (CE, RC=185R)            │ quad 4 x 6   │─ OUTP ─[Cc]──► EF x8 ── R11 ──┐
      VEELO   VEELO              VLOB ─[2k]─ LOP,  │ (LOM, 10 pF) │─ OUTMT ─[Cc]─► CE x8 ─────────┼─[Cout]── RF
    IFP ─┬─────────────────────────────── LOM ────►│ Gm 2 x 12    │                   R12          │  50 ohm
    IFM ─┼────────────────────────────────────────►└──────────────┘                   VEE
         └─ 2 x 50R to VB
    IREF, EN ─► bias ─ VB, VLO, VCE, VLOB, VEF ─► blocks

The part is drawn as three leaf cells and their assembly: the bias bank, the
LO buffer, and the Gilbert core with the balun as one cell, ``core``. An
xschem symbol, ``cells/frieze_upmix.sym``, carries the top cell's ports in
the subcircuit's order.

2. Ports
========

The top cell ``frieze_upmix`` has the ports below, in this order.

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - Port
     - Type
     - Description
   * - VCC
     - supply
     - 2.375 V to 2.625 V
   * - VEE
     - ground
     - core, balun, bias and substrate ground
   * - VEELO
     - ground
     - return of the LO termination and the LO buffer emitters, to be
       bonded separately from VEE
   * - EN
     - input
     - at the VCC level enables, low or open disables. EN feeds the
       replica lines and the EN follower and sources the current of
       section 6 when high. It must be driven from the VCC rail through
       0 ohm to 20 ohm; every figure of section 4 holds at both ends.
   * - IREF
     - input
     - 200 uA reference current sunk by the part. The pin sits at
       1.79 V, 1.93 V and 1.65 V at tt, ss_cold and ff_hot, 0.71 V,
       0.44 V and 0.97 V under VCC, so a source fed from VCC must hold its
       current with 0.44 V across it (operating point of bench tran, three
       leaves extracted, commit e53a189, either EN driver).
   * - IFP, IFM
     - input
     - 100 MHz IF, 100 ohm differential, terminated on chip to VB, to be
       AC-coupled (1 nF on the testbenches)
   * - LO
     - input
     - 1.8 GHz, 50 ohm, DC-grounded through its termination to VEELO
   * - RF
     - output
     - 1.9 GHz, about 32 ohm in series with 9.4 pF, AC-coupled on chip

3. Operating conditions and absolute limits
===========================================

3.1 Operating conditions
------------------------

The part is specified and verified under the conditions below. The
acceptance drive is the condition of every figure in section 4 unless it
names another.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply VCC (V)
     - 2.375
     - 2.5
     - 2.625
   * - Ambient temperature (C), the simulator's, with the kit's HBT
       self-heating on
     - -40
     - 27
     - 85
   * - IF frequency (MHz)
     -
     - 100
     -
   * - IF available power a tone, acceptance drive (dBm, from 100 ohm)
     -
     - -20
     -
   * - LO frequency (GHz), characterised
     - 1.7
     - 1.8
     - 1.9
   * - LO available power (dBm, from 50 ohm), characterised
     - -6
     - -3
     - +6
   * - RF load (ohm)
     -
     - 50
     -
   * - IREF (uA)
     -
     - 200
     -

The corners are tt (tt process, 2.5 V, 27 C), ss_cold (ss, 2.375 V, -40 C,
resistors, capacitors and HBTs at their worst-case models) and ff_hot (ff,
2.625 V, 85 C, best-case models). Every testbench reaches VCC through
0.1 ohm and 1 nH and each ground through 0.1 nH.

3.2 Collector-emitter voltage
-----------------------------

The SG13G2 Process Specification (section 3.1, npn13g2) gives BVCEO of
1.4 V minimum (1.6 V target) with the base open and BVCBO of 3.8 V minimum.
Enabled and settled, no HBT exceeds 1.5 V at the three corners, at the
acceptance drive or with the output at -4 dBm (rows vce and compression_vce
in section 4). With -4 dBm of output the same holds on the whole part
extracted at every combination of slow or fast models, 2.375 V or 2.625 V,
and -40 C or 85 C, with the EN driver at 20 ohm and stiff, and at the four
crossings of the design note on crossing runs (``make crossings`` of
2026-12-25 on commit 5a2961a, and its stiff-driver run of the same day on
the same cells). The largest Vce there is 1.479 V, in the
quad at slow models, 2.625 V and 85 C, and 1.486 V, in the balun's CE at
fast models, 2.625 V and -40 C. Typical models were run at 2.5 V and 27 C
only.
With EN low or open no current flows, so VCC lands across every HBT whose
collector has no other path. The table below sums, by block, the
largest Vce with EN low and with EN open, the largest Vce after EN rises,
and the longest time above 1.5 V after EN rises, at ff_hot (2.625 V, the
highest supply).

.. generated table disabled

.. Generated from the run below. Do not edit by hand.

Run: make check in the clean-clone .ci/run of 2026-12-25 (commit 5a2961a, 944 s of wall time and 93 CPU-minutes on 8 cores), three leaves extracted, bench enable at ff_hot. Written by ``python3 -m upmix.tables``.

.. list-table::
   :header-rows: 1

   * - Block
     - Units
     - EN low (V)
     - EN open (V)
     - After EN rises (V)
     - Units over 1.5 V, EN low or open
     - Longest above 1.5 V after EN rises (ns)
   * - bias bank
     - 15
     - 2.63
     - 2.63
     - 2.65
     - 10
     - 169
   * - LO buffer
     - 4
     - 2.63
     - 2.63
     - 2.63
     - 4
     - 7
   * - core
     - 64
     - 2.42
     - 2.42
     - 2.43
     - 32
     - 131

.. end of generated table disabled

These states lie between BVCEO and BVCBO with the base tied through
0.4 kohm to 9 kohm. The kit states no breakdown voltage for a resistively
tied base, so they are not shown to be safe here. The Gm units and the
VB-replica sinks stay above 1.5 V until VB has charged the board's IF
coupling capacitors. The project's rows off_vce_low, off_vce_open and
turn_on_vce hold these states to 1.5 V and are printed as unmet by every
run, because no npn13G2-and-resistor circuit that draws microamperes when
disabled keeps VCC off the unbiased units.

3.3 Absolute maximum drive
--------------------------

The drive at which the first HBT reaches 1.5 V of Vce is taken as the
absolute maximum. ``make absmax`` sweeps the IF power a tone with the LO at
-3 dBm, and the LO power with the IF at -20 dBm a tone, at each corner with
EN driven stiffly, and interpolates the crossing (run of 2026-12-25 on the
tree of commit 5a2961a, three leaves extracted). The ratings below lie under the least crossing of
the three corners.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Drive
     - tt
     - ss_cold
     - ff_hot
     - Rating
   * - IF available power a tone at 1.5 V (dBm)
     - -2.8
     - -3.7
     - -3.0
     - -5 max
   * - LO available power at 1.5 V (dBm)
     - +8.0
     - +7.9
     - +7.1
     - +7 max

The ratings hold at the three corners. At 2.625 V and -40 C, where the gain
is highest, the IF rating does not: the balun's CE reaches 1.5 V at -6.4,
-5.8 and -5.1 dBm a tone with fast, typical and slow models, while the LO
rating still holds (first HBT at 1.5 V at +8.6, +8.1 and +7.5 dBm). These
are the absmax bench's runs of 2026-12-25 at those three points, three
leaves extracted, on the tree of commit e53a189 (design note on absolute
maximum drive). With the whole part extracted and EN at 20 ohm, -5 dBm a
tone puts 1.58 V and 1.52 V on the CE at fast and slow models
(``make crossings`` of the same day, same cells). Of the points run, the
least IF at which an HBT reaches 1.5 V is -6.4 dBm a tone, at fast models,
2.625 V and -40 C.

The output 1 dB compression points of section 4 lie beyond the IF rating:
bench compress reaches them at -1.9, -3.2 and -0.9 dBm a tone at tt,
ss_cold and ff_hot, where the largest Vce is 1.52, 1.51 and 1.62 V
(three leaves extracted, clean-clone ``.ci/run`` of 2026-12-25, commit
e53a189).

3.4 Current density
-------------------

Every resistor is held to at most 0.8 of the kit's current-density limit
(SG13G2 Process Specification, sections 2.8 and 2.15, 11 years at 105 C:
rppd 1.2 mA per um of width, rsil 0.3 mA a contact of one end). The
current-density bench takes each resistor's body current at the operating
point with EN driven stiffly (row em_ratio, run of section 4); ``make
rules`` measures every recorded supply, ground and stack strap and via
array of the drawn cells against the same bench's ff_hot currents. Row
em_ratio is in the table of section 4. The table below gives the largest
ratio of every recorded strap and via array.

.. generated table straps

.. Generated from the run below. Do not edit by hand.

Run: make check in the clean-clone .ci/run of 2026-12-25 (commit 5a2961a, 944 s of wall time and 93 CPU-minutes on 8 cores), make rules, 333 straps and via arrays. Written by ``python3 -m upmix.tables``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Strap
     - Ratio
     - Limit
   * - Largest strap or via array current over its limit, ff_hot
     - xrtc_lower_strap
     - 0.76
     - 0.8 max

.. end of generated table straps

4. Electrical characteristics
=============================

The table below gives every row of the sign-off configurations at the
acceptance drive at the three corners, from one run that the table names.
``python3 -m upmix.tables`` writes it from that run's figures. The mixer's
configuration simulates the bias bank, the LO buffer and the core from their
extracted layouts (capacitance extraction) with the top cell's own netlist.
Row cg_top is taken on the whole part extracted, and rows cg_core, vb_settle
and lo_peak on their leaf alone. Every tran figure is the worse of two runs,
with the EN driver at 20 ohm and at 1 mohm. A row whose view is the model
comes from the Verilog-A model fitted at each corner in the same run
(section 9). Rows marked stretch gate nothing. A figure marked unmet misses
its limit and stands in the project's pending list.

.. generated table rows

.. Generated from the run below. Do not edit by hand.

Run: make check in the clean-clone .ci/run of 2026-12-25 (commit 5a2961a, 944 s of wall time and 93 CPU-minutes on 8 cores). Written by ``python3 -m upmix.tables``.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - View, bench
   * - cg_typ
     - conversion gain at 1.9 GHz, typical (main function)
     - at least -1 dB
     - 2.01
     -
     -
     - three leaves extracted, tran
   * - cg
     - conversion gain at 1.9 GHz, every corner (main function)
     - at least -3 dB
     - 2.01
     - 2.72
     - 1.32
     - three leaves extracted, tran
   * - lo_leak
     - LO at 1.8 GHz delivered to the 50 ohm RF load
     - at most -25 dBm
     - -49.9
     - -47.0
     - -52.2
     - three leaves extracted, tran
   * - lo_leak_mismatch
     - LO at the RF port, every mismatch sample, worst of 20 mismatch samples
     - at most -25 dBm
     - -38.8
     -
     -
     - three leaves extracted, tran
   * - s22
     - output reflection at 1.9 GHz with the LO running
     - at most -8 dB
     - -12.3
     - -11.8
     - -11.8
     - three leaves extracted, s22
   * - vce
     - largest collector-emitter voltage of any HBT over the run, signal included
     - at most 1.5 V
     - 1.08
     - 1.10
     - 1.18
     - three leaves extracted, tran
   * - power
     - mean power drawn from the supply, enable and reference pins
     - at most 100 mW
     - 66.7
     -
     -
     - three leaves extracted, tran
   * - bias_pm
     - phase margin of the beta-helper loop in the bias mirror bank
     - at least 45 deg
     - 71.7
     - 72.7
     - 70.5
     - three leaves extracted, stab
   * - oip3
     - output IP3, IF tones at 99 and 101 MHz, on the model
     - at least 6 dBm
     - 11.8
     - 12.1
     - 11.4
     - model fitted in the same run, model
   * - op1db
     - output 1 dB compression point, on the model
     - at least -4 dBm
     - -1.02
     - -1.48
     - -0.76
     - model fitted in the same run, model
   * - model_cg
     - model conversion gain against the transistors, absolute difference
     - at most 0.5 dB
     - 0.03
     - 0.03
     - 0.02
     - model fitted in the same run, model
   * - oip3_stretch
     - output IP3 stretch goal, on the model
     - at least 10 dBm, stretch
     - 11.8
     - 12.1
     - 11.4
     - model fitted in the same run, model
   * - lo_leak_stretch
     - LO leakage stretch goal
     - at most -35 dBm, stretch
     - -49.9
     - -47.0
     - -52.2
     - three leaves extracted, tran
   * - disabled_current
     - VCC pin current with EN low or open, the worse
     - at most 10 uA
     - 0.018
     - 0.015
     - 0.02
     - three leaves extracted, enable
   * - enable_settling
     - bias lines within 1 % of final after EN rises with a 1 ns edge
     - at most 1000 ns
     - 419
     - 688
     - 279
     - three leaves extracted, enable
   * - off_vce_low
     - largest Vce of any HBT with EN low
     - at most 1.5 V
     - 2.50 (unmet)
     - 2.38 (unmet)
     - 2.63 (unmet)
     - three leaves extracted, enable
   * - off_vce_open
     - largest Vce of any HBT with EN open
     - at most 1.5 V
     - 2.50 (unmet)
     - 2.38 (unmet)
     - 2.63 (unmet)
     - three leaves extracted, enable
   * - turn_on_vce
     - largest Vce of any HBT after EN rises, from a 20 ohm and a stiff driver
     - at most 1.5 V
     - 2.53 (unmet)
     - 2.41 (unmet)
     - 2.65 (unmet)
     - three leaves extracted, enable
   * - op1db_transistors
     - output 1 dB compression on transistors, 1.5 dB above the model row
     - at least -2.5 dBm
     - -0.92
     - -1.46
     - -0.63
     - three leaves extracted, compress
   * - oip3_transistors
     - output IP3 on transistors, tones at 90 and 110 MHz over 100 ns, the model fit's run
     - at least 10 dBm
     - 11.8
     - 12.0
     - 11.4
     - three leaves extracted, model
   * - compression_vce
     - largest Vce of any HBT with the output at -4 dBm
     - at most 1.5 V
     - 1.38
     - 1.39
     - 1.43
     - three leaves extracted, compress
   * - compression_vce_floor
     - smallest Vce of any quad or Gm unit with the output at -4 dBm
     - at least 0.3 V
     - 0.37
     - 0.39
     - 0.36
     - three leaves extracted, compress
   * - em_ratio
     - largest resistor current over the kit's current-density limit, EN driven stiffly
     - at most 0.8
     - 0.61
     - 0.58
     - 0.74
     - three leaves extracted, em
   * - cg_top
     - conversion gain at 1.9 GHz with the whole part extracted, every corner
     - at least -3 dB
     - 1.99
     - 2.71
     - 1.31
     - whole part extracted, top_gain
   * - cg_core
     - conversion gain at 1.9 GHz with the extracted core, every corner
     - at least -3 dB
     - 2.09
     - 2.80
     - 1.41
     - core extracted, tran
   * - vb_settle
     - VB within 1 % of its final value after EN rises, bias bank alone, every corner
     - at most 1000 ns
     - 358
     - 641
     - 214
     - bias bank extracted, bias_settle
   * - lo_peak
     - 1.8 GHz peak at LOP into the quad's load, LO at -3 dBm
     - at least 0.15 V
     - 0.16
     - 0.15
     - 0.17
     - LO buffer extracted, lo_peak

.. end of generated table rows

The specification's OIP3 and OP1dB rows are judged on the model, whose
two-tone run uses tones at 99 and 101 MHz over 1 us. Row oip3_transistors
uses tones at 90 and 110 MHz over 100 ns on the transistors, the run to
which the model's c3 is fitted. The
specification's tones over 1 us on the transistors are a record outside the
sign-off (``make twotone``, design note on the two-tone window).

4.1 Compression and intercept
-----------------------------

The plots of section 4 are drawn by ``make datasheet`` from the run named in
section 4. The plot and table of section 4.2 come from the lodrive and
losweep benches that ``make datasheet`` runs at the three corners on the
same tree (``make lodrive`` runs them alone). Each plot's title names its
run.

The first plot shows the output power and conversion gain against IF drive
at the three corners, on the extracted core (points) and on the model fitted
at that corner (lines). The dotted lines mark the model's OP1dB at each
corner.

.. image:: datasheet_compression.png

The second plot gives the model's tones and third-order products against
drive with tones at 99 and 101 MHz over 1 us, and the intercept that each
drive gives. The starred points are row oip3 at -20 dBm a tone.

.. image:: datasheet_two_tone.png

4.2 LO drive
------------

Bench lodrive repeats tran's drive at LO powers from -9 dBm to +6 dBm in
3 dB steps at 1.8 GHz, and bench losweep at LO frequencies from 1.7 GHz to
1.9 GHz at -3 dBm, with the RF at the LO frequency plus 100 MHz. ``make
lodrive`` runs both at the three corners outside the sign-off. The plot
gives conversion gain (solid) and LO leakage at the RF port (dashed) against
LO frequency and LO power, and the largest Vce of the 83 HBT units against
LO power. Each lodrive figure is the worse of the 20 ohm and the stiff EN
driver.

Gain (at least -3 dB, and -1 dB at tt), LO at the RF port (at most
-25 dBm) and the largest Vce (at most 1.5 V) hold from -6 dBm to +6 dBm of
LO at every corner, which is the characterised LO range of section 3.1. Its
top lies 1 dB under the absolute maximum LO rating of +7 dBm. At -9 dBm the
quad no longer switches fully: the gain still meets -3 dB at every corner
but falls to -1.13 dB at tt. The other rows (S22, compression, intercept
and the model's) are judged at -3 dBm only.

.. generated table lodrive

.. Generated from the run below. Do not edit by hand.

Run: make datasheet of 2026-12-25 on the tree of commit 5a2961a (signoff sim at tt, ss_cold and ff_hot), three leaves extracted, bench lodrive. Written by ``python3 -m upmix.tables``.

.. list-table::
   :header-rows: 1

   * - LO power (dBm)
     - tt: gain, LO at RF, largest Vce
     - ss_cold: gain, LO at RF, largest Vce
     - ff_hot: gain, LO at RF, largest Vce
   * - -9
     - -1.13 dB, -57.1 dBm, 1.06 V
     - -0.58 dB, -54.1 dBm, 1.06 V
     - -1.87 dB, -57.8 dBm, 1.17 V
   * - -6
     - +0.85 dB, -53.6 dBm, 1.07 V
     - +1.58 dB, -50.6 dBm, 1.08 V
     - +0.10 dB, -55.1 dBm, 1.17 V
   * - -3
     - +2.01 dB, -49.9 dBm, 1.08 V
     - +2.72 dB, -47.0 dBm, 1.10 V
     - +1.32 dB, -52.2 dBm, 1.18 V
   * - -0
     - +2.54 dB, -46.3 dBm, 1.15 V
     - +3.21 dB, -43.5 dBm, 1.18 V
     - +1.93 dB, -48.9 dBm, 1.21 V
   * - +3
     - +2.76 dB, -42.8 dBm, 1.27 V
     - +3.42 dB, -40.2 dBm, 1.29 V
     - +2.19 dB, -45.6 dBm, 1.32 V
   * - +6
     - +2.86 dB, -39.6 dBm, 1.42 V
     - +3.52 dB, -37.0 dBm, 1.43 V
     - +2.31 dB, -42.5 dBm, 1.45 V
   * - range where tran's rows hold
     - -9 to +6 dBm
     - -9 to +6 dBm
     - -9 to +6 dBm

.. end of generated table lodrive

.. image:: datasheet_lo.png

4.3 Output match
----------------

S22 is measured with the LO running from a -30 dBm test wave of five tones,
placed so that no tone or its image about the LO lands on another (bench
s22). The starred points are row s22 at 1.9 GHz.

.. image:: datasheet_s22.png

5. Mismatch
===========

Mismatch uses the kit's mismatch models with fixed seeds. Row
lo_leak_mismatch of section 4 gives the worst of 20 samples at tt for the LO
at the RF port, the figure that mismatch moves most. ``make mismatch`` runs
200 samples at tt outside the sign-off. Its record, in the design note on LO
leakage under mismatch, is from the run of 2026-12-25 with the three leaves
extracted: worst -31.1 dBm, none above -25 dBm, sigma 5.3 dB.

In the first-cut cells the Gm pair carried about 62 % of the mismatch power,
found by running mismatch on one block at a time, which is why it has
twelve units a side.

6. Enable behaviour
===================

EN at the VCC level enables the part, and EN low or open disables it. The
figures below come from bench enable of the run named in section 4, which
raises EN from the rail with a 1 ns edge through 20 ohm and, on a second
copy of the board, through a stiff source; each figure is the worse of the
two. The EN pin current is that of the stiff driver, which draws the most.
The EN driver must have 0 ohm to 20 ohm of source resistance. Rows
disabled_current and enable_settling are in the table of section 4.

.. generated table enable

.. Generated from the run below. Do not edit by hand.

Run: make check in the clean-clone .ci/run of 2026-12-25 (commit 5a2961a, 944 s of wall time and 93 CPU-minutes on 8 cores), three leaves extracted, bench enable. Written by ``python3 -m upmix.tables``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - VCC current, EN high, stiff driver
     - mA
     - 23.5
     - 20.6
     - 27.2
   * - EN pin current, EN high, stiff driver
     - mA
     - 2.92
     - 2.41
     - 3.53
   * - VCC current, EN low
     - uA
     - 0.018
     - 0.015
     - 0.02
   * - VCC current, EN open
     - uA
     - 0.015
     - 0.012
     - 0.018

.. end of generated table enable

Settling is the time after EN rises until every bias line (VB, VLO, VCE,
VLOB and VEF) stays within 1 % of its final value.

7. Output noise estimate
========================

ngspice has no periodic noise analysis, and its devices make no noise in a
transient run. The output noise is therefore an estimate from ``.noise``
with the LO frozen: bench noise holds the quad in one switching state by
pulling the quad bases (LOP) with 150 uA of DC, which leaves at least
99.9 % of each pair's current in one device, and runs ``.noise`` at the RF
port into a noiseless 50 ohm load with the IF and LO ports terminated. Both
states are run, and the worse is given. The figures are at 1.9 GHz with the
three leaves extracted. No row uses bench noise, so the sign-off does not
run it. They come from ``make datasheet`` of 2026-12-25 on the commit of the
run named in section 4, which runs it with ``signoff sim`` at the three
corners.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - ss_cold
     - tt
     - ff_hot
     - Unit
   * - Output noise density at 1.9 GHz, worse state
     - 3.07
     - 3.25
     - 3.37
     - nV/rtHz
   * - The same, as power into 50 ohm
     - -157.2
     - -156.8
     - -156.4
     - dBm/Hz

The estimate omits noise folding. Noise ahead of the quad is carried to the
output at its own density by a switching function of +1 and -1, but the
quad's own noise during the LO transitions and the noise that the real LO
drive folds from its harmonics are not in it. It is an estimate, not a
measured or simulated noise figure. The largest contributions at tt are the
upper half of the OUTM load (9.1 %, it feeds the balun CE), the IF source
and the on-chip IF termination (6.7 % and 6.1 %) and the two halves of the
OUTP load (4.2 % each).

The kit's poly resistors were checked to make thermal noise in ``.noise``:
rppd at 2 um by 4.05 um (Gm degeneration) and 4 um by 1.425 um (loads), and
rsil at 5 um by 26.6 um and 10 um by 33.03 um (LO termination and R11), at
1 MHz and 1.9 GHz and at -40 C, 27 C and 85 C, each within 5 % of 4kTR
(``tests/test_noise.py``).

8. Layout and area
==================

The part is drawn as three leaf cells and their assembly, each by a short
klayout.db script with the kit's npn13G2 cell for every unit and IHP's
PCells for rppd, rsil, cap_cmim and ptap1. The quad lies in two rows, the
upper one reversed and offset by half a column, so the six units of every
device share one centre. The 24 Gm units lie in two mirrored rows that share
one centre, each beside its own emitter resistor. In the bias
bank the VB replicas flank the reference and the delta-Vbe cell is
common-centroid. Every cell passes the kit's KLayout DRC deck and Magic and
netgen LVS in its own configuration of the run named in section 4. The
widths and areas below are the drawn layout's, as printed by that run
(figures CELL.area_um2) and by ``make layout``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Cell
     - Width by height
     - Area (signoff figure CELL.area_um2)
   * - core
     - 354.4 um by 185.3 um
     - 65690 um2 (0.066 mm2)
   * - bias
     - 230.0 um by 148.8 um
     - 34217 um2 (0.034 mm2)
   * - lo_buffer
     - 134.0 um by 112.9 um
     - 15125 um2 (0.015 mm2)
   * - frieze_upmix, the whole part
     - 544.4 um by 349.1 um
     - 190054 um2 (0.190 mm2)

The area is reported without a limit. The whole part's LEF view (pins and
obstructions, ``build/lef/frieze_upmix.lef``) passes signoff's lef check.

.. image:: frieze_upmix_layout.png

9. Behavioural model
====================

9.1 Equations
-------------

``models/frieze_upmix_model.va`` (Verilog-A, compiled by OpenVAF and loaded
through the sign-off's ``[spice] osdi``) has the top cell's signal ports
IFP, IFM, LO and RF. Each IF pin is terminated by ``rif`` = 50 ohm to ground
(100 ohm differential) and LO by ``rlo`` = 50 ohm. The RF port is a Thevenin
source behind ``rout`` and ``cout`` in series, whose EMF is

.. code-block:: text

    u     = V(IFP, IFM) / vsat
    v_if  = vsat tanh(u + c3 u^3)
    s_lo  = tanh(V(LO) / vlo)
    V_emf = gain v_if s_lo + kft V(LO)

The IF function is odd and compressive, with its small-signal cubic term set
by c3 and its limit by vsat. The LO function is a smooth switching function.
The model is continuous in time and uses no event or delay functions.

9.2 Fit
-------

Bench model fits every parameter at each corner from runs of the
transistors made in the same bench run, then runs the model through the
same sources and load:

- rout and cout from the RF port's impedance at 1.9 GHz with the LO running
  (the s22 deck);
- c3 so that the model gives the transistors' third-order products at
  -20 dBm a tone with tones at 90 and 110 MHz (100 ns window from 20 ns),
  and vsat and the small-signal gain from the shape of the compression
  sweep up to 1.5 dB of compression, in dB;
- vlo from the conversion gain at LO powers of -6 dBm to 0 dBm;
- gain from the small-signal gain and the LO function's fundamental at
  -3 dBm, and kft from the LO at the RF port at the acceptance drive.

The bench fails when a run or a fit fails: a product within 10 dB of the
numerical floor, a sweep that does not compress by 1 dB, an LO fit that
leaves more than 0.5 dB rms or an output impedance that is not capacitive.

9.3 Parameters and agreement
----------------------------

The table below gives the fitted parameters and the model's agreement with
the transistors at each corner, from bench model of the run named in
section 4.

.. generated table model

.. Generated from the run below. Do not edit by hand.

Run: make check in the clean-clone .ci/run of 2026-12-25 (commit 5a2961a, 944 s of wall time and 93 CPU-minutes on 8 cores), three leaves extracted and the model, bench model. Written by ``python3 -m upmix.tables``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - gain
     -
     - 2.64
     - 2.81
     - 2.46
   * - vsat
     - V
     - 0.35
     - 0.30
     - 0.40
   * - c3
     -
     - 0.26
     - 0.28
     - 0.23
   * - vlo
     - V
     - 0.11
     - 0.11
     - 0.12
   * - kft
     -
     - 0.0074
     - 0.01
     - 0.0057
   * - rout
     - ohm
     - 32.2
     - 30.9
     - 31.6
   * - cout
     - pF
     - 8.89
     - 9.85
     - 8.28
   * - IF fit residual, rms
     - dB
     - 0.026
     - 0.026
     - 0.022
   * - LO fit residual, rms
     - dB
     - 0.029
     - 0.039
     - 0.023
   * - Conversion gain, transistors
     - dB
     - 2.01
     - 2.72
     - 1.32
   * - Conversion gain, model
     - dB
     - 2.04
     - 2.75
     - 1.34
   * - Output 1 dB compression, transistors
     - dBm
     - -0.92
     - -1.46
     - -0.63
   * - Output 1 dB compression, model
     - dBm
     - -1.02
     - -1.48
     - -0.76
   * - OIP3, transistors, tones at 90 and 110 MHz over 100 ns
     - dBm
     - 11.8
     - 12.0
     - 11.4
   * - OIP3, model, tones at 99 and 101 MHz over 1 us
     - dBm
     - 11.8
     - 12.1
     - 11.4
   * - LO at the RF port, transistors
     - dBm
     - -49.9
     - -47.0
     - -52.2
   * - LO at the RF port, model
     - dBm
     - -49.9
     - -47.0
     - -52.2

.. end of generated table model

Row model_cg holds the model's conversion gain at the acceptance drive to
within 0.5 dB of the transistors'. A planted fault draws the Gm emitter
resistors 1.65 um long instead of 4.05 um in the schematic and the layout
alike. LVS still matches. An earlier sign-off's fault run had the model's
OP1dB at -8.21 dBm at tt, -12.2 dBm at ss_cold and -5.36 dBm at ff_hot. The
sign-off now catches the fault on row op1db_transistors, the compression
sweep that the model is fitted to (design note on the planted Gm
degeneration fault).
