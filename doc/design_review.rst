=========================
frieze-upmix design review
=========================

1. Scope
========

The architecture was reviewed twice before design work. Both reviews read it
and the specification and worked cases by hand, and neither simulated a
circuit. Each case that held is listed below with its fix and
with the run that now covers it. The figures come from ``signoff run
signoff/frieze_upmix.toml`` on the schematic (estimated wire loads, no
extracted layout) unless a row says otherwise.

2. Findings
===========

The table below gives each case, its severity, the fix and its cover.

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
     - 50 ohm LO termination tapped 39 + 11 ohm, gain of about 3.5 from a
       175 ohm load over 30 ohm unbypassed emitter resistance, 0.17 V peak
       at the quad.
     - Row vce at every corner, met (largest 1.34 V, in the bias bank at
       ff_hot). The crossing run at slow and cold with 2.625 V is not run
       yet and is listed as pending.
   * - 2
     - A buffer biased from VB puts its emitter near 0.21 V and its DC Vce
       at 1.60 V to 1.81 V.
     - high
     - Own replica line VLO from a buffer unit with four times the buffer's
       emitter network; emitter DC 0.83 V at tt.
     - Row vce at every corner, met; the buffer emitter is read from the
       tran operating point.
   * - 3
     - Sinks under VLOB and VEF with their emitters near 0.3 V sit at
       1.50 V to 2.05 V of Vce.
     - high
     - Sinks are buffer-unit replicas with 0.85 V on their emitters, and
       VEF has a 0.5 kohm drop over its sink. Every bias unit is counted.
     - Row vce, met, with vce_devices = 50, equal to the units of the
       simulated netlist.
   * - 4
     - The balun CE saturates at ss_cold from about -16 dBm of output, so
       OP1dB and OIP3 miss.
     - high
     - CE fed from the OUTM load midpoint, EF base 0.15 V under VCC, 10 mA
       in eight units each, R11 27 ohm.
     - Rows op1db and oip3 need the model bench, and the compression Vce row
       is not built. Both are listed as pending.
   * - 5
     - Two Gm units a side give a 77 uA sigma of the Gm current difference
       and a worst LO of -22 dBm to -24 dBm over 20 samples.
     - high
     - Six units a side at 0.5 mA, each with its own 381 ohm rppd emitter
       resistor.
     - Row lo_leak_mismatch (20 seeds at tt), met, worst -29.2 dBm.
   * - 6
     - The gain budget left out each unit's 28.5 ohm ohmic emitter
       resistance, so gain lands within 1 dB of the typical limit.
     - medium
     - G written with RE/6 included and sized for 13 mS a side; core load
       280 ohm.
     - Rows cg_typ and cg, met (+1.45 dB at tt, +0.98 dB at ff_hot).
   * - 7
     - The beta-helper loop has 7 to 36 degrees of phase margin with 10 pF
       on VB and under 1 pF at its collector node.
     - medium
     - 2 pF cmim at the helper node against 5 pF on VB, 0.5 mA bleed.
     - Row bias_pm at every corner with the IF port open and terminated,
       met (about 64 degrees from peaking, 74 degrees from the step).
   * - 8
     - With EN open the helper acts as a diode and the part runs at a third
       to a half of its bias.
     - medium
     - 1.4 kohm pull-down on EN, 0.5 kohm helper collector resistor, 0.5 mA
       bleed. The replica lines VLO and VCE are fed from EN as well, so low
       or open EN also shuts the buffer and the balun down.
     - Enable bench rows disabled_current (under 1 nA with EN low or open)
       and enable_settling (983 ns at ss_cold against 1000 ns), met.
   * - 9
     - Rows that the specification sets on extracted transistors (cg,
       lo_leak, s22, model_cg) sit in a configuration of kind models. The
       top-level benches simulate the schematic, so these rows can pass
       while the drawn core would miss them.
     - high
     - The core gets a kind analog configuration that runs the top-level
       tran, s22 and model benches with the extracted core in place and
       holds these rows there.
     - Not built: the core is not drawn. Listed as pending (core_layout),
       so these rows stay unsigned on the schematic.
