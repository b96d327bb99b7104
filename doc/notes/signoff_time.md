# Sign-off time on a slower machine

## Failure
The tree whose clean-clone .ci/run took 1346 s of wall time and 115
CPU-minutes on 8 cores (commit e444071) took 2841 s and 256 CPU-minutes
(15275 s user and 99 s system) on a clean clone of commit 8322543 on
2026-12-25, on 8 cores of an AMD EPYC of family 23 (the two commits differ
in docs and in how one bench prints). The same decks simply ran slower, and
both targets (30 minutes and 150 CPU-minutes) were missed. On 2 cores that
run would take over two hours, past CI's 120-minute cut.

## Where the time went
A clean-clone run of the first fixes (commit 5ea740d, same machine) was
timed with every ngspice process wrapped in /usr/bin/time (a wrapper on
PATH for that run only, not part of the project). It took 1814 s and 175
CPU-minutes, of which ngspice took 161:

| Runs | CPU-minutes |
|---|---|
| tran, 3 corners and 20 mismatch samples, two EN drivers each | 29.4 |
| model bench: compression sweep on the transistors | 21.3 |
| compress | 21.1 |
| model bench: transistor two-tone for the fit, 220 ns | 17.8 |
| compress under the planted Gm degeneration fault | 16.1 |
| twotone, 220 ns | 14.5 |
| enable | 9.7 |
| model bench: s22, four LO powers and the model's own runs | 12.1 |
| make typical (tran, s22, stab, enable at tt) | 5.7 |
| stab, s22, top_gain, the core's tran, the balun fault's tran, the rest | 13.4 |

Processes ran up to 14 at a time on the 8 cores, because `make check` runs
the five configurations side by side and the model bench ran three decks
of its own at each corner. The same compression sweep took 7.0
CPU-minutes a corner then and 5.4 under the fault, when three decks ran
alone.

## Fixes
None changes a circuit, a row's limit or a gate.

- enable: the base-resistance loop ran two tf analyses, each with its own
  operating point of four boards, for each of 71 units. Units that share a
  base net (14 nets) are now solved once; the 142 printed values are the
  same to the last digit at tt. The enable run at tt fell from about 330 s
  to 146 s.
- stab: the step transient had a 20 ps print step, which also capped the
  time step over 80 ns of six boards with no LO running. At 0.1 ns it reads
  the step margins within 0.03 degrees at tt in 49 s in place of 228 s.
- compress and the model bench's compression sweep read 10 to 20 ns, each
  step after the first running 20 ns (design note on the compression
  window).
- The model bench's runs at four LO powers ran tran's deck whole, the stiff
  EN driver's second transient included, which the fit never reads; it is
  cut from those runs.
- Row oip3_transistors reads the model fit's transistor two-tone (tones at
  90 and 110 MHz over 100 ns), and that run's window moved to 20-120 ns, so
  bench twotone no longer runs in CI (design note on the two-tone window).
- The model bench runs two decks at a time in place of three.

## Tried and kept out
The planted Gm degeneration fault was run through tran at tt on a patched
copy to see whether row power (100 mW at tt) would catch it more cheaply:
it draws 78.7 mW, so the fault stays on the compression sweep.

## Record
The clean-clone .ci/run of commit da4bd75 on 2026-12-25, on the same
machine, with the same wrapper: exit 0, 1498 s of wall time and 147
CPU-minutes (8720 s user and 74 s system), of which ngspice took 135. Every
configuration gave its verdict as before (bias, core, lo_buffer and top
SIGNOFF PASS; frieze_upmix SIGNOFF OPEN on the three disabled-state rows
that signoff/pending lists), both planted circuit faults were caught at
every corner, and pytest passed. The largest loads left are tran (28.0
CPU-minutes), the model bench's compression sweep (22.3), compress (20.9)
and compress under the Gm degeneration fault (16.2).

## With the quadrature pair
The pair's configuration runs in `make check` beside the mixer's, with
three cores (`signoff run -j 3`), so the mixer's longer run keeps the rest.
Its decks use a 10 ps largest time step, eight compression steps and no
base-resistance loop in the enable bench (design note on the pair's
benches). The clean-clone .ci/run of commit 044bb1f on 2026-12-25, on the
same machine with every ngspice process timed, took 1373 s of wall time and
142 CPU-minutes (8468 s user and 69 s system), of which ngspice took 133:

| Runs | CPU-minutes |
|---|---|
| model bench (transistor sweeps, fit and model runs) | 32.7 |
| tran, 3 corners and 20 mismatch samples, two EN drivers each | 22.7 |
| compress | 16.0 |
| compress under the planted Gm degeneration fault | 13.7 |
| enable | 7.9 |
| the pair: stab 6.4, compress 5.2, 20 mismatch samples 3.7, ssb 2.8, enable 2.7, s22 2.1, the split fault 2.0, lopower 1.4 | 26.3 |
| make typical, stab, s22, the balun fault, top_gain and the leaves' own benches | 13.3 |

The pair's spec check took 869 s on its three cores, within the mixer's
955 s of rows and 304 s of faults, so the wall time stayed under the
earlier runs'.
The clean-clone .ci/run of commit 8674bdd (shared post code, the pre-gain's
wider emitter resistor) on the same day took 1367 s and 141 CPU-minutes
(8384 s user and 69 s system), without the timing wrapper.

## With the six-unit quad
The clean-clone .ci/run of commit 5a2961a (quad of six units a device,
start nodeset in every deck that takes the thermal one) took 944 s of wall
time and 93 CPU-minutes (5483 s user and 76 s system) on 8 cores, with no
other run on the machine. A make check of the same tree in the working
copy, beside a nice'd whole-part bench on three cores, had taken 1340 s and
144 CPU-minutes, so the CPU figure moves with the machine's load as much as
with the tree. The run was not timed per process.
