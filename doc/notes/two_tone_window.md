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
the unit straps at 2 um). The short window lies within 0.03 dB of the 1 us
record at every corner, and both hold the 10 dBm target. In that run, with
six benches sharing 8 cores, the short bench took 5.0, 5.4 and 9.5 minutes
at tt, ss_cold and ff_hot, and the 1 us bench 15, 17 and 34 minutes.

<!-- generated table twotone -->
<!-- Generated from the run below. Do not edit by hand. -->
Run: make twotone of 2026-12-24 (signoff sim at tt, ss_cold and ff_hot), three leaves extracted, benches twotone and twotonelong. Written by `python3 -m upmix.tables`.

| Corner | 95 and 105 MHz over 200 ns (dBm) | 99 and 101 MHz over 1 us (dBm) | Short minus long (dB) |
|---|---|---|---|
| tt | 10.72 | 10.74 | -0.02 |
| ss_cold | 10.27 | 10.28 | -0.01 |
| ff_hot | 10.62 | 10.65 | -0.03 |
<!-- end of generated table twotone -->
