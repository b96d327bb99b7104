==========================
frieze-upmix design review
==========================

1. Scope
========

The architecture was reviewed before design work, by reading it with the
specification and working cases by hand, and once more after the first
landing, against that landing's own runs and a few scratch runs. Each case
that held is listed below with its fix and with the run that now covers it.
The figures come from ``signoff run signoff/frieze_upmix.toml`` with the core
simulated from its extracted layout and the bias bank and LO buffer from
their schematics, unless a row says otherwise.

2. Findings before design
=========================

The table below gives each case of the first review, its severity, the fix
and its cover.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - A directly driven LO buffer at unity gain swings its Vce by 0.42 V
       peak, reaching 1.64 V at ff_hot and saturating at ss_cold.
     - high
     - 50 ohm LO termination tapped 39 + 11 ohm, gain of about 4 from a
       185 ohm load over 30 ohm unbypassed emitter resistance, about 0.18 V
       peak at the quad.
     - Row vce at every corner, met (largest 1.18 V at ff_hot). The
       crossing runs meet row vce at every crossing (largest 1.20 V at slow
       and cold with 2.625 V); the project's quad floor at -4 dBm of output
       misses at slow models, 2.375 V and 85 C and is listed as pending
       (design note on crossing runs).
   * - 2
     - A buffer biased from VB puts its emitter near 0.21 V and its DC Vce
       at 1.60 V to 1.81 V.
     - high
     - Own replica line VLO from a buffer unit; the buffer emitter sits at
       0.8 V at tt.
     - Row vce at every corner, met.
   * - 3
     - Sinks under VLOB and VEF with their emitters near 0.3 V sit at
       1.50 V to 2.05 V of Vce.
     - high
     - Every level sink has a resistor drop over it that keeps it near 1 V
       of Vce. Every bias unit is counted.
     - Row vce, met, with vce_devices = 68, equal to the units of the
       simulated netlist.
   * - 4
     - The balun CE saturates at ss_cold from about -16 dBm of output, so
       OP1dB and OIP3 miss.
     - high
     - CE fed from the OUTM load midpoint, 10 mA in eight units each, and
       the stack levels of finding 11.
     - Rows op1db_transistors (-2.03 dBm at ss_cold) and oip3_transistors
       (10.1 dBm at ss_cold), met. On the model fitted in the same run, rows
       op1db (-2.17 dBm at ss_cold) and oip3 (10.3 dBm at ss_cold), met.
   * - 5
     - Two Gm units a side give a 77 uA sigma of the Gm current difference
       and a worst LO of -22 dBm to -24 dBm over 20 samples.
     - high
     - Twelve units a side at 0.235 mA, each with its own 560 ohm rppd
       emitter resistor, in two mirrored common-centroid rows.
     - Row lo_leak_mismatch (20 seeds at tt), met, worst -30.7 dBm; 200
       samples in finding 14.
   * - 6
     - The gain budget left out each unit's 28.5 ohm ohmic emitter
       resistance, so gain lands within 1 dB of the typical limit.
     - medium
     - G written with the ohmic resistance included; 17 mS a side.
     - Rows cg_typ and cg on the extracted core, met (+1.71 dB at tt,
       +1.09 dB at ff_hot), and row cg_core of the core's own
       configuration.
   * - 7
     - The beta-helper loop has 7 to 36 degrees of phase margin with 10 pF
       on VB and under 1 pF at its collector node.
     - medium
     - 2 pF cmim at the helper node against 5 pF on VB, 0.5 mA bleed.
     - Row bias_pm at every corner, now from the loop gain (finding 16),
       met (75 to 77 degrees).
   * - 8
     - With EN open the helper acts as a diode and the part runs at a third
       to a half of its bias.
     - medium
     - 1.4 kohm pull-down on EN, 0.5 kohm helper collector resistor, 0.5 mA
       bleed. The replica lines VLO and VCE are fed from EN as well, so low
       or open EN also shuts the buffer and the balun down.
     - Enable bench rows disabled_current (under 1 nA with EN low or open)
       and enable_settling (848 ns at ss_cold against 1000 ns), met.

3. Findings after the first landing
===================================

The table below gives each case of the second review and of the revised
plan's review, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 9
     - Rows that the specification sets on extracted transistors (cg,
       lo_leak, s22, model_cg) ran on the schematic core.
     - high
     - The core is drawn (``layout/core.py``) and has its layout key in the
       models configuration, so every bench simulates the extracted core.
       ``signoff/core.toml`` (kind analog) holds DRC, LVS and conversion gain
       on it.
     - ``signoff run signoff/core.toml``: DRC clean, LVS match, row cg_core
       met at every corner. Rows cg, lo_leak and s22 met on the extracted
       core, and row model_cg met against it (0.034 dB at tt, the worst).
   * - 10
     - The ground port GND is node 0 in ngspice, so every bench has an ideal
       ground; with 100 pH of shared ground the LO at the RF port rises to
       about -40 dBm.
     - high
     - Ground ports VEE and VEELO (LO termination and buffer), a package on
       VCC, VEE and VEELO in every bench.
     - Rows lo_leak (-46.4 dBm worst, at ss_cold) and lo_leak_mismatch, met
       with the package in place. Design note on the LO return.
   * - 11
     - At ss_cold the quad falls to 0.10 V of Vce at the compression drive
       and OP1dB is about -3.2 dBm; the quad bases sit 0.16 V above the quad
       collectors.
     - high
     - Quad bases biased from VLOB, a replica of the load drop with a
       delta-Vbe share that follows temperature; Gm degeneration 0.13 V;
       loads 220 ohm; LO AC-coupled.
     - Rows compression_vce_floor (0.35 V at ff_hot against 0.3 V) and
       op1db_transistors (-2.03 dBm at ss_cold against -2.5 dBm), met.
       Design notes on compression headroom (five recorded attempts) and
       on crossing runs (the delta-Vbe share).
   * - 12
     - The balun's EF and CE each peak at 1.5 V at 2.625 V with -4 dBm of
       output; the CE reached 1.64 V at tt.
     - high
     - VEF 0.32 V under VCC and a 32 ohm EF collector resistor decoupled by
       10 pF.
     - Row compression_vce (1.45 V at ss_cold and ff_hot against 1.5 V),
       met.
   * - 13
     - A balun that takes its gain from the CE cannot lower the core swing.
     - medium
     - Remedy dropped; the quad's headroom comes from the core's levels.
     - Design note on compression headroom.
   * - 14
     - The worst of 20 mismatch samples is -29.2 dBm with a spread of about
       12 dB, so a longer run is likely to cross -25 dBm.
     - medium
     - Mismatch run block by block: the Gm pair carries about 62 % of the
       mismatch power. Twelve Gm units a side.
     - ``make mismatch`` (200 samples at tt): worst -31.1 dBm, none above
       -25 dBm, spread 22.5 dB. Row
       lo_leak_mismatch met. Design note on LO leakage under mismatch.
   * - 15
     - Vce extremes over a sweep that runs past compression are judged
       2 to 3 dB of drive beyond the point that the targets mean.
     - medium
     - The compression bench interpolates the extremes at -4 dBm of output
       between the bracketing steps and prints the whole-sweep extremes for
       information only.
     - compress bench, rows compression_vce and compression_vce_floor, met.
   * - 16
     - The stab bench took the phase margin from closed-loop peaking, which
       assumes a second-order loop.
     - low
     - Loop opened at the helper base (port XH of the bias cell) with a
       voltage and a current injection; peaking and step kept as
       cross-checks.
     - Row bias_pm (75.1 degrees at ff_hot), met. Design note on the
       loop-gain probe.
   * - 17
     - With EN low or open VCC lands across unbiased HBTs, and some pass
       1.5 V during turn-on.
     - medium
     - No fix with npn13G2 and resistors alone at a microampere disabled
       current. The 1.5 V row is held with EN asserted and settled.
     - The enable bench prints each unit's off-state and turn-on Vce, its
       time above 1.5 V and its base resistance. The datasheet (section
       3.2) states them against the kit's BVCEO and BVCBO; the kit gives no figure for a
       resistively tied base, so they are not shown safe.

4. Findings on the drawn core and the model
===========================================

The landed tree with the drawn core and the fitted model was reviewed once
more, as netlists, layout and waveforms, and with runs on copies of its
sign-off decks. The table below gives each case in the same form, numbered
as in that review, whose finding 21 belongs to the quadrature mode (section
6). Each result comes from the run that the README's results
table names, with the three leaves extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 17
     - Current density at ff_hot: the EN pull-down carried 2.0 mA in 1 um
       of rppd against 1.2 mA/um, the VCE feed 1.4 mA in 1 um, the LO
       buffer's resistors 5.35 mA in 4 um, R11 and R12 11.8 mA through 29
       contacts, and the core's Metal1 straps of the balun stack and its
       VEE return 11.1 mA in 10 um and 16.7 mA in 16 um.
     - high
     - Every resistor widened at equal resistance to at most 0.8 of its
       limit, the balun straps moved to Metal2 and Metal3, the VEE return
       made Metal1 and Metal2, 18 um wide. Design note on current density.
     - Row em_ratio (0.61, 0.58 and 0.74 at tt, ss_cold and ff_hot), met. ``make rules`` measures every
       recorded strap and via array of the four drawn cells against the
       bench's ff_hot currents, largest ratio 0.76, met.
   * - 18
     - With EN driven at 0 ohm, which the datasheet allowed, the helper QH
       sat at 1.54 V of Vce at ff_hot, static, over the 1.5 V row.
     - high
     - A follower of three units from EN feeds QH's collector through
       100 ohm and carries the IREF pull-down; the pin feeds only the
       replica lines and has a 19 kohm pull-down. Design note on the EN
       follower.
     - The tran bench runs every corner at 20 ohm and at 1 mohm of EN
       driver and judges the worse; the enable bench raises EN from both.
       Rows vce (1.18 V at ff_hot), enable_settling (688 ns at ss_cold) and every
       other tran row, met at both ends.
   * - 19
     - The LO buffer's 10 pF bypass (6659 um2) and the two 20 pF
       decoupling capacitors (13225 um2 each) broke MIM.g (5625 um2).
     - high
     - Split into instances of 57.7 um square, 3329 um2, schematic first.
       Design note on the cap_cmim split.
     - DRC of the drawn LO buffer and top cell, passed.
   * - 20
     - tran's window ended inside the 100 ns settling of the IF coupling
       capacitors, whose start-up offset put a fixed LO phasor at the RF
       port.
     - medium
     - Every bench that drives the IF starts each capacitor at its steady
       state, from an AC run at the IF tones and .ic on its source side.
       Design note on the IF coupling's steady state.
     - ``make longrun``: the 320 ns to 330 ns window against 20 ns to 30 ns moved LO leakage by -0.025 dB at tt and -0.154 dB at ff_hot and every other tran figure by under 0.005 dB (run of 2026-12-25 with the three leaves extracted), within 0.2 dB, met.
   * - 22
     - No absolute maximum drive was stated.
     - medium
     - IF and LO swept at every corner until the first HBT reaches 1.5 V;
       the datasheet rates them. Design note on absolute maximum drive.
     - ``make absmax``: first HBT at 1.5 V with the IF at -2.8, -3.7 and -3.0 dBm a tone and the LO at +8.0, +7.9 and +7.1 dBm (tt, ss_cold, ff_hot), rated -5 dBm and +7 dBm.
   * - 23
     - A follower from EN for every EN-fed line sits under VLO's level, and
       the LO buffer and the balun lose half their current.
     - high
     - The follower feeds QH and the IREF pull-down only; VLO, VCE and the
       delta-Vbe feed stay on the pin.
     - Row power (66.7 mW at tt) and the tran rows at both EN drivers, met.

5. Findings on the whole part drawn
===================================

The landed tree with all four cells drawn was run once more from a clean
clone with an empty HOME, and read as netlists, layout scripts, run logs and
waveforms. The table below gives each case in the same form, numbered as in
that review. Each result comes from the run that the README's results table
names, unless the row names a record.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 28
     - ``make typical``, the README's first command, stopped within 13 s on
       a fresh clone, because it built the probes but not the model that
       its configuration loads.
     - high
     - ``make typical`` and every other target that simulates the mixer
       depend on the model as well as the probes.
     - .ci/run runs ``make typical`` on the clean clone before anything
       else is built, passed in the run that the README's results table names (242 s, its three unmet rows
       being those that signoff/pending lists).
   * - 29
     - The whole CI run took 52 min of wall time and 198 CPU-minutes on
       8 cores, set by the 1 us two-tone on the transistors (12, 14 and
       32 min at tt, ss_cold and ff_hot).
     - high
     - Row oip3_transistors used tones at 95 and 105 MHz over 200 ns, on a
       5 MHz grid. The 1 us run at 99 and 101 MHz is bench twotonelong,
       run by ``make twotone``. Design note on the two-tone window. On a
       slower machine the tree then took 2841 s and 256 CPU-minutes, so
       the row now reads the model fit's transistor two-tone (90 and
       110 MHz over 100 ns), and the compression sweep, the enable and
       stab benches and the model bench's LO runs were shortened. Design
       note on sign-off time.
     - Row oip3_transistors (11.8, 12.0 and 11.4 dBm at tt, ss_cold and
       ff_hot, 0.06 to 0.10 dB under the 1 us record), met. ``make
       twotone`` record in the design note, 200 ns within 0.04 dB of 1 us
       at every corner. The clean-clone .ci/run of commit da4bd75 took
       1498 s of wall time and 147 CPU-minutes on 8 cores of the slower
       machine, met.
   * - 30
     - Every ff_hot deck, and the enable and bias-settling decks at every
       corner, printed "The temperature limiting function received NaN"
       at the operating point and fell back on dynamic gmin stepping.
     - medium
     - ngspice starts each VBIC unit with no temperature rise, and at 85 C
       its self-heating limiter hands the thermal node a NaN. A generated
       nodeset of 0 on every unit's thermal node
       (benches/thermal_nodeset.inc) starts them at ambient in every deck
       of the mixer that can take it, and a generated nodeset of every net
       of the part at its typical operating point
       (benches/start_nodeset.inc) starts the circuit. Design note on the
       operating-point NaN.
     - The posts refuse a log with the message, and ``make check`` reads
       the model and em benches' logs, passed. The operating point equals
       a settled transient at ff_hot within 1 uV. enable, bias_settle,
       lo_peak, top_gain and top_compress cannot take the nodesets (an ngspice crash on
       tf, and signoff's renaming of the flat cell's nodes) and stand in
       ``signoff/pending`` as operating_point_nan, open.
   * - 31
     - The 16 balun EF and CE units carried 1.476 mA each on 1.6 um Metal1
       collector straps at ff_hot, 0.92 of the kit's limit, and the straps
       were not in the core's strap list.
     - medium
     - The balun and LO buffer collector straps are 2 um wide, and every
       unit, supply and ground strap that carries DC is listed, 333 in
       all. The em bench prints each collector net's largest unit current.
       Design note on the unit straps.
     - ``make rules``: the balun collector straps at 0.74 and the LO
       buffer's at 0.71, largest of all (the bias bank's xrtc_lower_strap at 0.76), met.
   * - 32
     - Figures that no named run printed: the disabled current as "under
       1 nA", supply power at the 20 ohm driver only, the ff_hot
       transistor OIP3 as "not measured", the bias bank and LO buffer
       called schematics, plots of an older view, and a repeated table
       header.
     - medium
     - ``python3 -m upmix.tables`` (``make tables``) writes every results
       table of the README and the datasheet from one run's figures and
       names the run and the view of each. The records outside the
       sign-off name their own runs.
     - ``tests/test_tables.py``; the tables come from make check in the clean-clone .ci/run of 2026-12-24, passed.
   * - 33
     - With EN low or open the LO buffer and the VB-replica sinks carry the
       whole VCC, and after EN rises the VB replicas stay above 1.5 V for
       about 170 ns, but no row judged it.
     - medium
     - Rows off_vce_low, off_vce_open and turn_on_vce of the project's own,
       at most 1.5 V at every corner, printed as unmet. No npn13G2 and
       resistor circuit that draws microamperes when disabled keeps VCC
       off the unbiased units.
     - Rows off_vce_low, off_vce_open and turn_on_vce (2.63, 2.63 and 2.65 V at ff_hot), unmet and
       listed in ``signoff/pending``, which CI prints.
   * - 34
     - The EN pin sources 2.4 mA to 3.5 mA and must be driven from VCC
       through at most 20 ohm, because the replica lines VLO and VCE hang
       on the pin.
     - medium
     - Deferred. A follower cannot feed VLO and VCE (finding 23) until
       those levels are lowered and fed by a shunt stage of low output
       impedance, so the pin keeps its current and the datasheet states
       it.
     - Datasheet section 6, EN pin current (2.42 mA to 3.53 mA, ss_cold to ff_hot).
   * - 35
     - A stray deck at the project root carried an absolute kit path.
     - low
     - Removed.
     - The tree.
   * - 36
     - At slow models and 85 C a quad unit reached 1.54 V with -4 dBm of
       output.
     - medium
     - Six quad units a device in place of three.
     - Row compression_vce_top (``make crossings`` of 2026-12-25): 1.486 V at worst, met.
   * - 37
     - IREF's voltage, the temperature's meaning and the ratings' limits
       went unstated.
     - low
     - Stated in the port tables and datasheet sections 3.1 and 3.3.
     - Absmax bench at 2.625 V, -40 C (2026-12-25): IF rating exceeded,
       stated; LO rating met.

6. Findings on the quadrature mode
==================================

The same review worked five cases of the quadrature pair that the
specification names as later work. The pair is now built as frieze_iq, on
its schematic, with rows of the project's own in signoff/frieze_iq.toml
(README section 4); the table names the row that covers each finding and
its worst figure over the corners, from the run that the README's results
table of the pair names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 21
     - Gain moves about 2.5 dB over LO -6 dBm to 0 dBm, because the quad is
       only partly switched.
     - medium
     - The quadrature mode's LO paths limit.
     - Rows ssb_suppression_lo_power (at least 30 dBc at LO -6 and 0 dBm)
       and vce_lo_power on bench lopower, every corner: met, worst 43.7 dBc
       and 1.34 V at ff_hot, and met with the stiff EN driver in ``make
       iq-stiff`` (design note on the pair's benches). For the single
       mixer, bench lodrive (datasheet section 4.2) gives +0.85 dB to
       +2.54 dB at tt over that range, with every tran row held from
       -6 dBm to +6 dBm.
   * - 24
     - Each RC-CR output carries about 28 mV at -3 dBm of LO, and a copy of
       the LO buffer in each path gives too little swing at the quad for
       the sideband suppression rows.
     - high
     - A linear pre-gain, then a limiting differential pair, in each LO
       path (17 dB, design note on the pair's LO paths).
     - Rows ssb_suppression (LO at 1.7, 1.8 and 1.9 GHz, both EN drivers),
       ssb_suppression_lo_power and cg, every corner, and
       ssb_suppression_mismatch over 20 samples at tt: met, worst 46.2 dBc,
       43.7 dBc, +3.14 dB and 45.7 dBc. ``make iq-mismatch``: worst of 200
       samples 41.7 dBc (design note on the pair's mismatch). The I and Q
       swings at the quads still differ by up to 0.82 dB, over the 0.1 dB
       aimed at (design note on the pair's LO paths).
   * - 25
     - A limiting single-ended stage cuts off at 1.75 V to 1.85 V of Vce and
       draws LO current from VCC, which reaches the RF load past the
       balun's null.
     - high
     - Limit in a differential pair with one input AC-grounded at VLQ, a
       level built like VEF under VCC, on a constant tail; each path's
       feeds decoupled locally.
     - Rows vce, vce_lo_power and lo_leak (at most -35 dBm) of frieze_iq,
       every corner, with the package in the bench; lo_leak_mismatch over
       20 samples at tt: met, worst 1.34 V, -47.2 dBm at ss_cold and
       -36.1 dBm over the samples.
   * - 26
     - A second Gm pair and a second buffer of today's kind leave no power
       for limiting under the 100 mW row.
     - medium
     - Each LO path, whole, fits in the LO buffer's 4.7 mA (4.22 mA at tt
       on the schematic).
     - Row power of frieze_iq at tt with the stiff EN driver: met,
       93.6 mW.
   * - 27
     - Four IF coupling capacitors double the charge that VB must deliver
       after EN rises.
     - medium
     - The EN follower of finding 23, and in bias_iq a second helper on a
       follower of its own (design note on the pair's enable settling).
     - Row enable_settling of frieze_iq (four 1 nF capacitors, both EN
       drivers), every corner: met, worst 739 ns at ss_cold.
