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
npn13G2, rppd, rsil and cap_cmim and runs from 2.375 V to 2.625 V over -40 C
to 85 C.

## 1. Block diagram

```
              VCC                                  VCC
               |                                    |
 LO ─┬─[39R]─┬─[Cin]─► lo_buffer ── LOP ─►┌──────────────┐ 2 x RL/2         ┌── EF x8 ── R11 ──┐
     │      [11R]      (CE, RC=175R)      │ quad 4 x 3   │─ OUTP ─[Cc]─►────┘                   ├─[Cout]── RF
    GND      GND                VLOB ────►│ (LOM, 10 pF) │─ OUTMT ─[Cc]─►───┐                   │  50 ohm
 IFP ─┬──────────────────────────────────►│ Gm 2 x 6     │                  └── CE x8 ────────────┘
 IFM ─┼──────────────────────────────────►└──────────────┘                        R12
      └─ 2 x 50R to VB                                                            GND
 IREF, EN ─► bias ─ VB, VLO, VCE, VLOB, VEF ─► blocks
```

The blocks are hand-written SPICE subcircuits, one a file in `cells/`.

| Block | File | Contents |
|-------|------|----------|
| bias | `cells/bias.sp` | reference QR with beta-helper QH driving VB, replica lines VLO and VCE, VCC-referenced levels VLOB and VEF, EN pull-down and VB bleed |
| lo_buffer | `cells/lo_buffer.sp` | tapped 39 + 11 ohm LO termination, 2 pF coupling, common-emitter stage of four units at 4 mA |
| gilbert_core | `cells/gilbert_core.sp` | Gm pair of six units a side at 0.5 mA with own 381 ohm emitter resistors, quad of four devices of three units, split 280 ohm loads |
| balun | `cells/balun.sp` | EF and CE of eight units each at 10 mA, R11 27 ohm, R12 15.6 ohm, 10 pF output DC block |
| frieze_upmix | `cells/frieze_upmix.sp` | top cell, the four blocks and 40 pF of supply decoupling |

The sizes follow the npn13G2 unit tables in `characterisation/`, which
`make characterise` sweeps in ngspice (plot in `doc/npn13g2_unit.png`).

## 2. Ports

The top cell has the ports below, in this order.

| Port | Direction | Description |
|------|-----------|-------------|
| VCC  | supply | 2.375 V to 2.625 V |
| GND  | ground | also the substrate |
| EN   | input | at the VCC level enables, low or open disables. EN feeds the bias lines and sources about 4.5 mA when high, so it must be driven from the VCC rail through at most 20 ohm |
| IREF | input | 200 uA reference current sunk by the part |
| IFP, IFM | input | 100 MHz IF, 100 ohm differential, terminated to VB, to be AC-coupled (1 nF on the benches) |
| LO   | input | 1.8 GHz, 50 ohm, DC-grounded through its termination |
| RF   | output | 1.9 GHz, about 35 ohm source, AC-coupled on chip |

Only npn13G2 is available as an active device, so no current source can
source current from VCC. The ground-referenced replica lines VLO and VCE are
therefore fed from EN through resistors, which also turns the LO buffer and
the balun off when EN is low or open.

## 3. Results

The figures below come from `signoff run signoff/frieze_upmix.toml` on the
schematic, with estimated wire loads and no extracted layout. The conditions
are the acceptance drive: IF at -20 dBm available, LO at -3 dBm from 50 ohm,
RF into 50 ohm. The corners are tt (2.5 V, 27 C), ss_cold (2.375 V, -40 C,
res, cap and hbt wcs) and ff_hot (2.625 V, 85 C, res, cap and hbt bcs).
Mismatch uses 20 fixed seeds at tt.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|--------|-------|----|---------|--------|--------|
| Conversion gain | at least -1 dB at tt, -3 dB at every corner | +1.45 dB | +1.82 dB | +0.98 dB | schematic, tran bench |
| LO at the RF port | at most -25 dBm | -58.6 dBm | -55.4 dBm | -58.6 dBm | schematic, tran bench |
| LO at the RF port, worst of 20 mismatch samples | at most -25 dBm | -29.2 dBm | | | schematic, tran bench |
| S22 at 1.9 GHz | at most -8 dB | -13.4 dB | -12.8 dB | -12.9 dB | schematic, s22 bench |
| Largest HBT Vce (50 units) | at most 1.5 V | 1.23 V | 1.25 V | 1.34 V | schematic, tran bench |
| Supply power | at most 100 mW at tt | 63.8 mW | | | schematic, tran bench (judged at tt only) |
| Beta-helper phase margin | at least 45 degrees | 64.5 | 64.3 | 63.8 | schematic, stab bench |
| VCC current, EN low or open | at most 10 uA | under 1 nA | under 1 nA | under 1 nA | schematic, enable bench |
| Bias settling after EN rises | at most 1000 ns | 752 ns | 983 ns | 581 ns | schematic, enable bench |
| OIP3, OP1dB, model agreement | 6 dBm, -4 dBm, 0.5 dB | not built | | | model bench, pending |

The specification sets gain, LO leakage and S22 on extracted transistors.
The core is not drawn yet, so these rows are met on the schematic only and
are not signed off. Every open item is listed in `signoff/pending`.

## 4. Use

The project needs the `signoff` command, which judges the benches against
the specification's locked limits in `signoff/frieze_upmix.limits.toml`.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

Run the mixer at typical and print its figures:

    make typical

Run the tests (pytest, then `signoff run` on every configuration in
`signoff/`, then the pending list):

    make check

Both need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and the Python
packages in `requirements.txt`. `.ci/run` installs these packages and runs
`make check`.

## 5. Layout of the repository

| Path | Contents |
|------|----------|
| `cells/` | hand-written subcircuits |
| `benches/` | ngspice decks (tran, s22, stab, enable) and the generated Vce probe list |
| `upmix/` | characterisation, measurement, netlist and bench post-processing code |
| `characterisation/` | generated npn13G2 unit tables |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table and design notes |
