# Two-tone window of the sign-off

## Failure
The specification sets OIP3 with IF tones at 99 and 101 MHz. Their
products lie on a 1 MHz grid, so the transistor two-tone bench needed a
1 us coherent window at a 4 ps step (255008 time points). On the three
extracted leaves it took 12 minutes at tt, 14 at ss_cold and 32 at ff_hot,
and alone set the CI wall time of 52 minutes against the 30-minute aim.

## Fix
The specification's OIP3 row is judged on the model, whose own two-tone run
at 99 and 101 MHz over 1 us stays in bench model. The project's row
oip3_transistors (at least 10 dBm at every corner) now uses bench twotone
with tones at 95 and 105 MHz. Every product of the two tones and the LO
then lies on a 5 MHz grid, so a 200 ns window from 20 ns is coherent. The
floor is read in the empty bins at 1.890, 1.900 and 1.910 GHz, which no
product below the 18th order reaches. The 1 us run is kept as bench
twotonelong, which `make twotone` runs beside the short one at the three
corners.

## Record
The table below is written by `make twotone`, failures included, with both
benches run at the three corners on the same tree (three leaves extracted,
the quad at six units a device). The short window lies within 0.04 dB of
the 1 us record at every corner, and both hold the 10 dBm target. In the
run of 2026-12-24 (three-unit quad), with six benches sharing 8 cores, the
short bench took 5.0, 5.4 and 9.5 minutes at tt, ss_cold and ff_hot, and
the 1 us bench 15, 17 and 34 minutes; the run above took 24 minutes of wall
time beside other runs.

<!-- generated table twotone -->
<!-- Generated from the run below. Do not edit by hand. -->
Run: make twotone of 2026-12-25 on the tree of commit 5a2961a (signoff sim at tt, ss_cold and ff_hot), three leaves extracted, benches twotone and twotonelong. Written by `python3 -m upmix.tables`.

| Corner | 95 and 105 MHz over 200 ns (dBm) | 99 and 101 MHz over 1 us (dBm) | Short minus long (dB) |
|---|---|---|---|
| tt | 11.87 | 11.90 | -0.03 |
| ss_cold | 12.08 | 12.09 | -0.02 |
| ff_hot | 11.41 | 11.45 | -0.04 |
<!-- end of generated table twotone -->

## The row moves to the model fit's two-tone
On a clean-clone run of 2026-12-25 (commit 8322543, 8 cores of an AMD EPYC
of family 23) .ci/run took 2841 s and 256 CPU-minutes. Bench twotone (14.5
CPU-minutes at the three corners) then simulated the same part, drive and
window length as the model bench's own transistor two-tone, which fits c3
at every corner with tones at 90 and 110 MHz (every product on a 10 MHz
grid, so a 100 ns window is coherent). Row oip3_transistors now reads that
run's figure, tr_oip3_20mhz_dbm, and bench twotone runs only in `make
twotone`.

The fit's window moved from 120-220 ns to 20-120 ns, so the fit's run takes
120 ns in place of 220 ns. Its products moved by 0.06 dB at most and its
floor stayed 36 dB under them. Read again from the twotone_fit records of
that run (three leaves extracted):

| Corner | 90 and 110 MHz, 120-220 ns (dBm) | 90 and 110 MHz, 20-120 ns (dBm) | Floor at 20-120 ns (dBm) | 99 and 101 MHz over 1 us, record of 2026-12-24 (dBm) |
|---|---|---|---|---|
| tt | 10.687 | 10.666 | -112.8 | 10.74 |
| ss_cold | 10.230 | 10.211 | -116.3 | 10.28 |
| ff_hot | 10.579 | 10.561 | -114.5 | 10.65 |

The 20 MHz tone spacing read 0.07 to 0.09 dB under the specification's
2 MHz spacing at every corner in those runs, and reads 0.06 to 0.10 dB
under it with the six-unit quad (row oip3_transistors of README section 3
against the record above), so the row is judged on the lower figure.
