# frieze-upmix

frieze-upmix is a 1.9 GHz up-conversion mixer IP on IHP SG13G2 for the
transmit path of a small-cell network chip. It takes a 100 MHz differential
IF to a single-ended 50 ohm RF output, with the 1.8 GHz LO applied
single-ended. A Gilbert core with emitter-degenerated transconductors
multiplies the IF by the LO. A push-pull active balun turns the core's
differential output into the single-ended RF output and cancels the LO common
mode that the single-ended LO drive leaves on the core outputs. Its emitter
follower (EF) pushes the output node from OUTP. Its degenerated common-emitter
stage (CE) pulls the node from the midpoint of the OUTM load. The
degeneration R12 equalizes both paths at 1.8 GHz. The circuit uses only
npn13G2, rppd, rsil and cap_cmim and runs from 2.375 V to 2.625 V at an
ambient of -40 C to 85 C.

## 1. Block diagram

```
              VCC                                      VCC             VCC
               |                                        |               |
 LO ─┬─[39R]─┬─[Cin]─► lo_buffer ─[Cout]─ LOP ─►┌──────────────┐ 2 x RL/2   [Rcef]─┤10 pF
     │      [11R]      (CE, RC=185R)            │ quad 4 x 6   │─ OUTP ─[Cc]──► EF x8 ── R11 ──┐
   VEELO   VEELO              VLOB ─[2k]─ LOP,  │ (LOM, 10 pF) │─ OUTMT ─[Cc]─► CE x8 ─────────┼─[Cout]── RF
 IFP ─┬─────────────────────────────── LOM ────►│ Gm 2 x 12    │                   R12          │  50 ohm
 IFM ─┼────────────────────────────────────────►└──────────────┘                   VEE
      └─ 2 x 50R to VB
 IREF, EN ─► bias ─ VB, VLO, VCE, VLOB, VEF ─► blocks
```

The blocks are hand-written SPICE subcircuits, one a file in `cells/`. Three
leaf cells are drawn: the bias bank `bias`, the LO buffer `lo_buffer`, and
the Gilbert core with the balun as one cell, `core`. The top cell is drawn as
their assembly.

| Block | File | Contents |
|-------|------|----------|
| bias | `cells/bias.sp` | reference QR with beta-helper QH driving VB, an EN follower of three units that feeds QH's collector and the IREF pull-down, replica lines VLO and VCE, the quad base level VLOB sunk by VB replicas and a delta-Vbe sink, the EF base level VEF 0.32 V under VCC, a 19 kohm EN pin pull-down and VB bleed |
| lo_buffer | `cells/lo_buffer.sp` | tapped 39 + 11 ohm LO termination returned to VEELO, 2 pF coupling, common-emitter stage of four units at 4.7 mA with a 10 pF emitter bypass in two instances, 2 pF output coupling |
| gilbert_core | `cells/gilbert_core.sp` | Gm pair of twelve units a side at 0.235 mA with own 560 ohm emitter resistors, quad of four devices of six units biased from VLOB, split 220 ohm loads |
| balun | `cells/balun.sp` | EF and CE of eight units each at 10 mA, 32 ohm EF collector resistor decoupled by 10 pF, R11 24 ohm and R12 15.6 ohm of 18 um rsil, 10 pF output DC block |
| core | `cells/core.sp` | the drawn cell: gilbert_core and balun |
| frieze_upmix | `cells/frieze_upmix.sp` | top cell: bias, lo_buffer, core and 40 pF of supply decoupling in eight instances |
| frieze_upmix symbol | `cells/frieze_upmix.sym` | xschem symbol of the top cell, its pins in the subcircuit's port order |

The sizes follow the npn13G2 unit tables in `characterisation/`, which
`make characterise` sweeps in ngspice (plot in `doc/npn13g2_unit.png`). The
stack was budgeted for the compression drive at 2.375 V and 2.625 V, as the
design note on compression headroom in `doc/notes/` records. Every resistor
is sized for its ff_hot current at no more than 0.8 of the kit's
current-density limit (SG13G2 Process Specification, sections 2.8 and
2.15), and no cap_cmim exceeds the 5625 um2 of rule MIM.g.

## 2. Ports

The top cell has the ports below, in this order.

| Port | Direction | Description |
|------|-----------|-------------|
| VCC  | supply | 2.375 V to 2.625 V |
| VEE  | ground | core, balun, bias and substrate ground |
| VEELO | ground | return of the LO termination and the LO buffer emitters |
| EN   | input | at the VCC level enables, low or open disables. EN feeds the replica lines and the EN follower and sources 2.4 mA to 3.5 mA when high (ss_cold to ff_hot, stiff driver). It must be driven from the VCC rail through 0 ohm to 20 ohm, and every row holds at both ends |
| IREF | input | 200 uA reference current sunk by the part. The pin sits at 1.79 V, 1.93 V and 1.65 V (tt, ss_cold, ff_hot), 0.71 V, 0.44 V and 0.97 V under VCC, so a source fed from VCC must hold its current with 0.44 V across it (operating point of bench tran, three leaves extracted, commit e53a189) |
| IFP, IFM | input | 100 MHz IF, 100 ohm differential, terminated to VB, to be AC-coupled (1 nF on the benches) |
| LO   | input | 1.8 GHz, 50 ohm, DC-grounded through its termination to VEELO |
| RF   | output | 1.9 GHz, about 32 ohm source, AC-coupled on chip |

Every bench reaches VCC through 0.1 ohm and 1 nH, and VEE and VEELO through
0.1 nH each. Only npn13G2 is available as an active device, so no current
source can source current from VCC. The ground-referenced replica lines VLO
and VCE are therefore fed from EN through resistors, which also turns the LO
buffer and the balun off when EN is low or open. The helper QH and the IREF
pull-down hang on a follower from EN instead, so that a stiff EN driver
leaves QH under 1 V of Vce.

## 3. Results

The table below gives every row of every configuration in `signoff/` at the
three corners. It is written by `python3 -m upmix.tables` (`make tables`)
from the figures of one run, which it names, and is never edited by hand.
The conditions are the acceptance drive: IF at -20 dBm available per tone,
LO at -3 dBm from 50 ohm, RF into 50 ohm. The corners are tt (2.5 V, 27 C),
ss_cold (2.375 V, -40 C, res, cap and hbt wcs) and ff_hot (2.625 V, 85 C,
res, cap and hbt bcs). Mismatch uses 20 fixed seeds at tt. Every tran figure
is the worse of two runs, with the EN driver at 20 ohm and at 1 mohm. The
mixer's configuration simulates the three leaves (bias bank, LO buffer and
core) from their extracted layouts (capacitance extraction, signoff's Magic
flow) with the top cell's own netlist. The top's row is taken on the whole
part extracted, and each leaf's own row on that leaf alone. A figure marked
unmet misses its limit and stands in `signoff/pending`.

<!-- generated table rows -->
<!-- Generated from the run below. Do not edit by hand. -->
Run: make check in the clean-clone .ci/run of 2026-12-25 (commit 5a2961a, 944 s of wall time and 93 CPU-minutes on 8 cores). Written by `python3 -m upmix.tables`.

| Row | Figure | Limit | tt | ss_cold | ff_hot | View, bench |
|---|---|---|---|---|---|---|
| cg_typ | conversion gain at 1.9 GHz, typical (main function) | at least -1 dB | 2.01 |  |  | three leaves extracted, tran |
| cg | conversion gain at 1.9 GHz, every corner (main function) | at least -3 dB | 2.01 | 2.72 | 1.32 | three leaves extracted, tran |
| lo_leak | LO at 1.8 GHz delivered to the 50 ohm RF load | at most -25 dBm | -49.9 | -47.0 | -52.2 | three leaves extracted, tran |
| lo_leak_mismatch | LO at the RF port, every mismatch sample, worst of 20 mismatch samples | at most -25 dBm | -38.8 |  |  | three leaves extracted, tran |
| s22 | output reflection at 1.9 GHz with the LO running | at most -8 dB | -12.3 | -11.8 | -11.8 | three leaves extracted, s22 |
| vce | largest collector-emitter voltage of any HBT over the run, signal included | at most 1.5 V | 1.08 | 1.10 | 1.18 | three leaves extracted, tran |
| power | mean power drawn from the supply, enable and reference pins | at most 100 mW | 66.7 |  |  | three leaves extracted, tran |
| bias_pm | phase margin of the beta-helper loop in the bias mirror bank | at least 45 deg | 71.7 | 72.7 | 70.5 | three leaves extracted, stab |
| oip3 | output IP3, IF tones at 99 and 101 MHz, on the model | at least 6 dBm | 11.8 | 12.1 | 11.4 | model fitted in the same run, model |
| op1db | output 1 dB compression point, on the model | at least -4 dBm | -1.02 | -1.48 | -0.76 | model fitted in the same run, model |
| model_cg | model conversion gain against the transistors, absolute difference | at most 0.5 dB | 0.03 | 0.03 | 0.02 | model fitted in the same run, model |
| oip3_stretch | output IP3 stretch goal, on the model | at least 10 dBm, stretch | 11.8 | 12.1 | 11.4 | model fitted in the same run, model |
| lo_leak_stretch | LO leakage stretch goal | at most -35 dBm, stretch | -49.9 | -47.0 | -52.2 | three leaves extracted, tran |
| disabled_current | VCC pin current with EN low or open, the worse | at most 10 uA | 0.018 | 0.015 | 0.02 | three leaves extracted, enable |
| enable_settling | bias lines within 1 % of final after EN rises with a 1 ns edge | at most 1000 ns | 419 | 688 | 279 | three leaves extracted, enable |
| off_vce_low | largest Vce of any HBT with EN low | at most 1.5 V | 2.50 (unmet) | 2.38 (unmet) | 2.63 (unmet) | three leaves extracted, enable |
| off_vce_open | largest Vce of any HBT with EN open | at most 1.5 V | 2.50 (unmet) | 2.38 (unmet) | 2.63 (unmet) | three leaves extracted, enable |
| turn_on_vce | largest Vce of any HBT after EN rises, from a 20 ohm and a stiff driver | at most 1.5 V | 2.53 (unmet) | 2.41 (unmet) | 2.65 (unmet) | three leaves extracted, enable |
| op1db_transistors | output 1 dB compression on transistors, 1.5 dB above the model row | at least -2.5 dBm | -0.92 | -1.46 | -0.63 | three leaves extracted, compress |
| oip3_transistors | output IP3 on transistors, tones at 90 and 110 MHz over 100 ns, the model fit's run | at least 10 dBm | 11.8 | 12.0 | 11.4 | three leaves extracted, model |
| compression_vce | largest Vce of any HBT with the output at -4 dBm | at most 1.5 V | 1.38 | 1.39 | 1.43 | three leaves extracted, compress |
| compression_vce_floor | smallest Vce of any quad or Gm unit with the output at -4 dBm | at least 0.3 V | 0.37 | 0.39 | 0.36 | three leaves extracted, compress |
| em_ratio | largest resistor current over the kit's current-density limit, EN driven stiffly | at most 0.8 | 0.61 | 0.58 | 0.74 | three leaves extracted, em |
| cg_top | conversion gain at 1.9 GHz with the whole part extracted, every corner | at least -3 dB | 1.99 | 2.71 | 1.31 | whole part extracted, top_gain |
| cg_core | conversion gain at 1.9 GHz with the extracted core, every corner | at least -3 dB | 2.09 | 2.80 | 1.41 | core extracted, tran |
| vb_settle | VB within 1 % of its final value after EN rises, bias bank alone, every corner | at most 1000 ns | 358 | 641 | 214 | bias bank extracted, bias_settle |
| lo_peak | 1.8 GHz peak at LOP into the quad's load, LO at -3 dBm | at least 0.15 V | 0.16 | 0.15 | 0.17 | LO buffer extracted, lo_peak |
<!-- end of generated table rows -->

OIP3, OP1dB and the model's agreement are judged on the Verilog-A model
`models/frieze_upmix_model.va`. At each corner bench model (`python3 -m
upmix.model`) runs the compression sweep, a two-tone run at 90 and 110 MHz,
the output impedance and the LO drive on the transistors, fits every model
parameter to them, and then runs the model through the same sources and load
(datasheet, section 9). The project's own rows on the transistors keep the
model rows in margin and hold every device under 1.5 V at the
specification's compression drive.

The beta-helper loop is opened at the helper's base with a series voltage
and a shunt current injection, which together remove the probe's loading.
Closed-loop peaking and step overshoot are printed as cross-checks.

### 3.1 Intercept on the transistors

The specification's two tones at 99 and 101 MHz need a 1 us coherent window,
which takes 12 to 32 minutes a corner on the extracted leaves. The sign-off
row oip3_transistors therefore reads the model bench's own transistor
two-tone, with tones at 90 and 110 MHz whose products all lie on a 10 MHz
grid, over a 100 ns window. In the run that the results table names it
reads 0.06 to 0.10 dB under the 1 us record of `make twotone` of
2026-12-25, both on the transistors with the three leaves extracted.
`make twotone` runs the 1 us bench and a 200 ns one at 95 and 105 MHz at the
three corners outside CI, and the design note on the two-tone window
records them side by side with the CI row's figure. Every two-tone bench
refuses a product within 10 dB of the numerical floor of its window.

### 3.2 Mismatch

`make mismatch` runs the tran bench with 200 mismatch samples at tt outside
CI. Its record is in the design note on LO leakage under mismatch. In the
first-cut cells the Gm pair carried about 62 % of the mismatch power, which
is why it has twelve units a side.

### 3.3 Disabled state and turn-on

With EN low or open no current flows, so VCC lands across every HBT whose
collector has no other path. The enable bench prints each unit's largest Vce
with EN low, open and rising, the time it spends above 1.5 V after EN rises,
and its base resistance to AC ground with the part disabled. The table below
sums them by block at ff_hot (2.625 V).

<!-- generated table disabled -->
<!-- Generated from the run below. Do not edit by hand. -->
Run: make check in the clean-clone .ci/run of 2026-12-25 (commit 5a2961a, 944 s of wall time and 93 CPU-minutes on 8 cores), three leaves extracted, bench enable at ff_hot. Written by `python3 -m upmix.tables`.

| Block | Units | EN low (V) | EN open (V) | After EN rises (V) | Units over 1.5 V, EN low or open | Longest above 1.5 V after EN rises (ns) |
|---|---|---|---|---|---|---|
| bias bank | 15 | 2.63 | 2.63 | 2.65 | 10 | 169 |
| LO buffer | 4 | 2.63 | 2.63 | 2.63 | 4 | 7 |
| core | 64 | 2.42 | 2.42 | 2.43 | 32 | 131 |
<!-- end of generated table disabled -->

The SG13G2 Process Specification (section 3.1, npn13g2) gives BVCEO of 1.4 V
minimum (1.6 V target) with the base open and BVCBO of 3.8 V minimum. The
disabled and turn-on states lie between the two with the base tied through
0.4 kohm to 9 kohm. The kit states no breakdown voltage for a resistively
tied base, so these states are not shown to be safe here. Rows off_vce_low,
off_vce_open and turn_on_vce hold them to the 1.5 V of the enabled part and
stand unmet in `signoff/pending`, which CI prints. No circuit of npn13G2 and
resistors that draws microamperes when disabled keeps VCC off the unbiased
units: a unit can only be held below 1.5 V by a current through its load,
and that current is what the disabled part must not draw. The Gm units and
the VB-replica sinks stay above 1.5 V until VB has charged the board's IF
coupling capacitors.

### 3.4 Open items

`signoff/pending` holds the rows that are not met, each with its reason and
best figure. Of the crossings that `make crossings` runs, the project's own
quad floor (at least 0.3 V with -4 dBm of output) misses at slow models,
2.375 V and 85 C, where it reads 0.285 V on the whole part extracted
(`make crossings` of 2026-12-25 on commit 5a2961a), as the design note on
crossing runs records.

## 4. Quadrature mode

A second top cell, `frieze_iq`, carries a quadrature pair of Gilbert cores
that share one balun, for image-reject (single-sideband) transmit. The single
mixer `frieze_upmix` is unchanged by it. The LO is split into I and Q by an
RC-CR network of rppd and cap_cmim from the tapped 50 ohm termination, and
each half drives a quad through its own LO path: a linear pre-gain of 17 dB
and a differential pair with one input AC-grounded, which limits, so both
quads see nearly the same LO swing whatever the LO drive and the network's
corner. The two Gm-and-quad groups are two instances of the single mixer's
`gilbert_core`. Their 220 ohm split loads in parallel form one pair of
110 ohm split loads with the OUTM taps joined, so the load drop, the quad
base level VLOB and the balun's levels stay as in the single mixer, and
both groups feed the single mixer's `balun`. With I and Q 90 degrees apart
the upper sideband adds and the lower cancels.

```
 LO ─[39R]─ LOT ─┬─ R ─┬─ LOI ─► lo_path I ─ LOP ─► gilbert_core I ◄─ IFIP, IFIM ─┐
            [11R]│     C                                                         │ OUTP, OUTM, OUTMT
            VEELO│   VEELO                                                       ├─ joined ─► balun ─► RF
                 └─ C ─┬─ LOQ ─► lo_path Q ─ LOP ─► gilbert_core Q ◄─ IFQP, IFQM ─┘
                       R
                     VEELO
 IREF, EN ─► bias_iq ─ VB, VLO, VCE, VLOB, VEF, VLQ ─► blocks
```

| Block | File | Contents |
|-------|------|----------|
| lo_split | `cells/lo_split.sp` | tapped 39 + 11 ohm termination returned to VEELO, RC-CR of 50 ohm rppd (24 um by 4.35 um, for matching) and 1.77 pF cap_cmim, I lagging and Q leading |
| lo_path | `cells/lo_path.sp` | CE pre-gain of four units at 2.35 mA with 320 ohm load, limiting pair of two units a side on a 1.88 mA tail of eight Gm-unit replicas of VB, 270 ohm load, local feeds decoupled to VEELO and VEE |
| bias_iq | `cells/bias_iq.sp` | the single mixer's `bias`, a second VB helper on its own EN follower for the four IF coupling capacitors, the pair reference VLQ about 0.44 V under VCC built like VEF, and 10 pF on VLOB |
| iq_pair | `cells/iq_pair.sp` | the pair with the helper base as a port (for the stab bench): bias_iq, lo_split, two lo_path, two gilbert_core, balun, 40 pF of supply decoupling |
| frieze_iq | `cells/frieze_iq.sp` | top cell: iq_pair with the helper base tied to IREF |

The currents and levels in the table are the schematic's at tt, from the
scratch runs of the LO paths in the design note on the pair's LO paths.

The ports are those of the single mixer with a second IF pair.

| Port | Direction | Description |
|------|-----------|-------------|
| VCC, VEE, VEELO, EN | | as frieze_upmix |
| IREF | input | 200 uA sunk, the pin at 1.77 V, 1.91 V and 1.63 V (tt, ss_cold, ff_hot), at least 0.46 V under VCC (operating point of bench ssb, schematic, commit e53a189) |
| IFIP, IFIM | input | in-phase 100 MHz IF, 100 ohm differential, terminated to VB, AC-coupled |
| IFQP, IFQM | input | quadrature 100 MHz IF, lagging I by 90 degrees for the upper sideband, 100 ohm differential, terminated to VB, AC-coupled |
| LO | input | 1.8 GHz single-ended, 50 ohm, DC-grounded to VEELO |
| RF | output | upper sideband at 1.9 GHz, single-ended, about 32 ohm source |

Its rows are the project's own, in `signoff/frieze_iq.toml` (kind models,
the three locked corners written out), not in the locked file. Conversion
gain is the upper sideband delivered to 50 ohm over the available power of
one channel's tone, with I and Q at -20 dBm each from 2 x 50 ohm, 90 degrees
apart. Sideband suppression is the upper over the lower sideband. The
benches are in `benches/iq/` and share one board include. Each
single-sideband run reads 10 ns to 20 ns with the IF coupling capacitors
started at their steady state. Benches ssb, s22, stab and enable run with
the EN driver at 20 ohm and stiff. The compression sweep, the LO power steps
and the mismatch samples run with the 20 ohm driver in CI, and `make
iq-stiff` reruns all three with the stiff driver, the first two at every
corner (design note on the pair's benches). The pair is simulated from its
schematic until it is drawn.

<!-- generated table iq_rows -->
<!-- Generated from the run below. Do not edit by hand. -->
Run: make check in the clean-clone .ci/run of 2026-12-25 (commit 5a2961a, 944 s of wall time and 93 CPU-minutes on 8 cores). Written by `python3 -m upmix.tables`.

| Row | Figure | Limit | tt | ss_cold | ff_hot | View, bench |
|---|---|---|---|---|---|---|
| ssb_suppression | upper over lower sideband, LO at 1.7, 1.8 and 1.9 GHz, -3 dBm | at least 35 dBc | 54.5 | 50.8 | 46.2 | schematic, ssb |
| ssb_suppression_lo_power | upper over lower sideband, LO at -6 and 0 dBm, 1.8 GHz | at least 30 dBc | 54.9 | 51.5 | 43.7 | schematic, lopower |
| ssb_suppression_mismatch | upper over lower sideband, every mismatch sample, worst of 20 mismatch samples | at least 30 dBc | 45.7 |  |  | schematic, ssbmc |
| cg | upper sideband into 50 ohm over one channel's available IF power | at least -1 dB | 3.89 | 4.68 | 3.14 | schematic, ssb |
| lo_leak | LO at 1.8 GHz delivered to the 50 ohm RF load | at most -35 dBm | -49.6 | -47.2 | -50.8 | schematic, ssb |
| lo_leak_mismatch | LO at the RF port, every mismatch sample, worst of 20 mismatch samples | at most -25 dBm | -36.1 |  |  | schematic, ssbmc |
| vce | largest Vce of any HBT, LO at 1.7 to 1.9 GHz and both EN drivers | at most 1.5 V | 1.31 | 1.33 | 1.30 | schematic, ssb |
| vce_lo_power | largest Vce of any HBT, LO at -6 and 0 dBm | at most 1.5 V | 1.30 | 1.32 | 1.34 | schematic, lopower |
| power | mean power from the supply, enable and reference pins, stiff EN driver | at most 100 mW | 93.6 |  |  | schematic, ssb |
| op1db_transistors | upper-sideband output 1 dB compression on transistors | at least -2.5 dBm | 2.46 | 2.25 | 2.42 | schematic, compress |
| compression_vce | largest Vce of any HBT with the upper sideband at -4 dBm | at most 1.5 V | 1.31 | 1.33 | 1.31 | schematic, compress |
| s22 | output reflection at 1.9 GHz with the LO running, the worse EN driver | at most -8 dB | -12.6 | -12.1 | -12.2 | schematic, s22 |
| bias_pm | phase margin of the beta-helper loop, the worse IF port case and EN driver | at least 45 deg | 78.7 | 79.9 | 77.1 | schematic, stab |
| enable_settling | bias lines within 1 % of final after EN rises, four IF coupling capacitors | at most 1000 ns | 500 | 739 | 355 | schematic, enable |
| disabled_current | VCC pin current with EN low or open, the worse | at most 10 uA | 0.054 | 0.048 | 0.057 | schematic, enable |
<!-- end of generated table iq_rows -->

`make iq-mismatch` runs the mismatch bench with 200 samples at tt outside
CI; its record, and a run with mismatch on one block at a time, are in the
design note on the quadrature pair's mismatch. The planted fault
`tests/faults/lo_split_q_arm.patch` builds the Q arm of the split in the I
arm's order, so both quads switch in the same phase; row ssb_suppression
catches it at every corner.

## 5. Layout

Each drawn block is one short klayout.db script in `layout/` that places the
kit's npn13G2 cell for every unit and IHP's PCells for rppd, rsil, cap_cmim
and ptap1, and draws its own straight wires with the placement helpers that
the scripts share (`layout/place.py`). Every substrate tie goes to VEE.
Each script also writes, beside its GDS, the cuts across its supply, ground
and high-current straps and its via arrays, which `make rules` measures in
the GDS against the current-density bench's ff_hot currents.

| Cell | Script | Size | Matching and notes |
|------|--------|------|--------------------|
| core | `layout/core.py` | 354.4 um x 185.3 um | quad in two rows, the upper one reversed and offset by half a column, so the six units of every device share one centre; 24 Gm units in two mirrored rows sharing one centre, each beside its own emitter resistor, load halves interleaved |
| bias | `layout/bias.py` | 230.0 um x 148.8 um | every unit in one row in one orientation, the VB replicas on both sides of the reference QR with their emitter resistors drawn alike, the delta-Vbe cell common-centroid (four units around the diode) |
| lo_buffer | `layout/lo_buffer.py` | 134.0 um x 112.9 um | four CE units side by side on one emitter strap, the emitter network and its two bypass capacitors on VEELO, kept apart from VEE |
| frieze_upmix | `layout/frieze_upmix.py` | 544.4 um x 349.1 um | the three leaves, the eight decoupling capacitors and straight straps between them, every port labelled on top metal at the cell's edge, and a LEF view |

`make layout` builds the GDS in `build/gds/` and the LEF in `build/lef/`,
which are never committed; `make pictures` draws `doc/*_layout.png`.

Each drawn cell has a configuration of kind analog in `signoff/` (core,
bias, lo_buffer, top) that checks it with the kit's KLayout DRC deck, Magic
and netgen LVS and capacitance extraction, and holds one row on that cell
alone at every corner: conversion gain with the extracted core, VB's
settling after EN rises for the bias bank, the LO peak at the quad's bases
for the LO buffer, and conversion gain on the whole part extracted for the
top, whose straps and decoupling are simulated there. The configuration of
kind models lists the three leaves with their layouts, so every locked row
is judged with all three extracted (design note on the listed leaves).
`make rules` also runs the project's own measurement of LU.b and the
wide-metal spacing rules (`upmix/rules.py`) on every drawn cell.

## 6. Use

The project needs the `signoff` command, which judges the benches against
the specification's locked limits in `signoff/frieze_upmix.limits.toml`.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

Run the mixer at typical and print its figures:

    make typical

Run the tests (build, pytest, the rule script, then `signoff run` on every
configuration in `signoff/`, then the pending list):

    make check

The `signoff run`s also plant six faults, each a patch in `tests/faults/`
applied to a copy, that must fail a check that passes without it:

| Fault | Caught by |
|-------|-----------|
| balun CE fed from OUTP instead of the OUTM midpoint, schematic and layout | row cg, `signoff/frieze_upmix.toml` |
| Gm emitter resistors 1.65 um long instead of 4.05 um, schematic and layout | row op1db_transistors (compression on the transistors), `signoff/frieze_upmix.toml` |
| a broken common-centroid connection of the quad in the layout | LVS, `signoff/core.toml` |
| the LO buffer's emitter bypass returned to VEE instead of VEELO in the layout | LVS, `signoff/lo_buffer.toml` |
| the VEELO strap joined to VEE in the top cell's assembly | LVS, `signoff/top.toml` |
| the Q arm of the quadrature pair's LO split built in the I arm's order | row ssb_suppression, `signoff/frieze_iq.toml` |

Write the results tables of the README and the datasheet from the last
whole sign-off run (or another, with `RUNS=`, `RULES=` and `LABEL=`):

    make tables

Make the datasheet plots in `doc/` from the last whole sign-off run, after
running the LO frequency sweep, the LO drive and the noise bench (no row
uses them, so the sign-off does not run them) at its three corners:

    make datasheet

Records outside CI, each at the three corners: `make twotone` (the
specification's two tones at 99 and 101 MHz over 1 us on the transistors,
beside a 200 ns run at 95 and 105 MHz, design note on the two-tone window), `make
lodrive` (tran's figures at LO powers from -9 to +6 dBm and LO frequencies
from 1.7 to 1.9 GHz, the datasheet's LO drive table and plot), `make
mismatch` (200 samples at tt), `make crossings` (each bench at the crossings
of the supply, temperature and process ranges, configuration
`signoff/crossings/frieze_upmix_crossings.toml`, and the largest and
smallest Vce with the output at -4 dBm on the whole part extracted at every
crossing of the slow and fast models, `signoff/crossings/top_crossings.toml`), `make absmax` (the IF and
LO drive at which the first HBT reaches 1.5 V, design note on absolute
maximum drive), `make longrun` (tran's figures 300 ns after its window,
design note on the IF coupling's steady state) and `make em` (the
current-density bench). For the quadrature pair, `make iq-mismatch` (200
samples at tt) and `make iq-stiff` (its compression sweep, LO power steps
and 20 mismatch samples with the stiff EN driver, which CI runs with the
20 ohm one alone).

Both need ngspice 45, OpenVAF (for the model), xschem (for the symbol's
test), the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module and the
Python packages in `requirements.txt`. `.ci/run` installs these packages,
runs `make typical` on the clean clone before anything else is built, then
`make check`, and prints its own wall and CPU time.

## 7. Layout of the repository

| Path | Contents |
|------|----------|
| `cells/` | hand-written subcircuits and the top cell's xschem symbol |
| `benches/` | ngspice decks (tran, s22, stab, compress, twotone, twotone_long, enable, losweep, lodrive, noise, absmax, tran_long, start_op, the leaves' own lo_peak, bias_settle and top_gain, and top_compress on the whole part), the model bench's decks in `benches/model/`, the quadrature pair's decks in `benches/iq/`, and the generated Vce probe lists and operating-point nodesets |
| `models/` | the Verilog-A behavioural model |
| `layout/` | one layout script a drawn cell and their shared placement helpers |
| `upmix/` | characterisation, measurement, netlist, rule, current-density bench, model fit, model bench, datasheet plot, results table, run log and bench post-processing code |
| `characterisation/` | generated npn13G2 unit tables |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design notes and plots |
