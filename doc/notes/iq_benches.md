# Benches of the quadrature pair

## Windows and time step
The single-sideband decks (ssb, lopower, ssbmc, compress) start the four IF
coupling capacitors at their steady state and read 10 ns to 20 ns, as the
mixer's compression sweep does. A 30 ns run of the acceptance case on the
schematic (before the mismatch mend), read over 10 ns to 20 ns and over
20 ns to 30 ns, gave:

| Corner | Gain | Sideband suppression | LO at the RF port |
|---|---|---|---|
| tt | +3.798 / +3.798 dB | 53.81 / 53.71 dBc | -46.96 / -46.95 dBm |
| ss_cold | +4.642 / +4.642 dB | 49.85 / 49.95 dBc | -44.26 / -44.28 dBm |
| ff_hot | +2.955 / +2.955 dB | 43.39 / 43.38 dBc | -48.95 / -48.88 dBm |

Every deck of the pair runs with a largest time step of 10 ps in place of
the mixer's 5 ps. On the ssbmc deck at tt, 10 ps moved the gain by
-0.008 dB, the suppression by +0.012 dB and the LO by -0.001 dB, and took
10.1 s of CPU time in place of 16.4 s. 20 ps moved the suppression by
-0.9 dB and was not taken. The compression sweep at 10 ps with eight steps
gave an output compression point of +2.249 dBm against +2.251 dBm with
twelve steps at 5 ps, and s22 at 10 ps -12.628 dB against -12.626 dB.

## EN driver
ssb (acceptance case), s22, stab and enable run with the EN driver at
20 ohm and stiff, and each takes the worse. The compression sweep, the LO
power steps and the mismatch samples run with the 20 ohm driver in CI; the
stiff driver raises EN by about 0.1 V and with it VLO and VCE. `make
iq-stiff` reruns the compression sweep and the LO power steps with the
stiff driver at every corner, and the mismatch samples at tt (`signoff
sim ... --at ren=1e-3`), and its record is below.

## Other choices
- The ssb deck first stepped the LO through a vector of frequency and power
  pairs indexed by the step count; ngspice warned "upper limit 2 should be
  1" on the indexing and signoff voided the run. Plain foreach loops over
  the frequencies, and in lopower over the powers, replaced it.
- The LO power steps are a bench of their own (lopower), so the planted
  split fault, which reruns its row's bench at every corner, runs four
  transients and not six.
- The stab deck opens the loop in iq_pair, the top cell with the helper base
  as a port. signoff supplies a configuration's cells only to a deck that
  instances one of them, so iq_pair is listed as a cell of the
  configuration; with frieze_iq alone the deck found no subcircuits.
- The pair's enable bench prints every unit's Vce with EN low, open and
  rising (benches/enable_vce.inc, shared with the mixer), but not the
  disabled units' base resistances (benches/enable_rb.inc), which only the
  mixer's disabled-state record uses; they took 60 % of its run time. Its
  record is 1.2 us long, for a slowest line settled by 0.75 us.

## Record with the stiff EN driver
`make iq-stiff` of 2026-12-25 on the tree of commit 5a2961a (schematic,
quad of six units a device),
beside the same benches with the 20 ohm driver in the signoff run of
frieze_iq on the same tree:

| Corner | Output 1 dB compression | Largest Vce at -4 dBm out | Suppression at LO -6 and 0 dBm, worse | Largest Vce at LO -6 and 0 dBm |
|---|---|---|---|---|
| tt | +2.41 dBm (20 ohm: +2.46) | 1.33 V (1.31) | 54.7 dBc (54.9) | 1.32 V (1.30) |
| ss_cold | +2.22 dBm (+2.25) | 1.34 V (1.33) | 51.5 dBc (51.5) | 1.33 V (1.32) |
| ff_hot | +2.36 dBm (+2.42) | 1.32 V (1.31) | 43.8 dBc (43.7) | 1.32 V (1.34) |

Every row holds with either driver. The stiff driver costs up to 0.06 dB
of compression point and adds up to 0.02 V of Vce at -4 dBm of output. Its
20 mismatch samples at tt gave a worst of 45.7 dBc (sample 7) and
-36.10 dBm (sample 12), against 45.7 dBc and -36.12 dBm with 20 ohm.
