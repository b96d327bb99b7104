# Compression window

## Failure
The compression sweep (bench compress, and the same deck in the model
bench's transistor fit) ran each of its 15 drive steps for 30 ns and read
20 to 30 ns, tran's window. The deck runs three times at each corner in
`make check`: in the sweep's own rows, in the model bench and under the
planted Gm degeneration fault. On the clean-clone run of 2026-12-25
(commit 8322543, 8 cores of an AMD EPYC of family 23) that CI took 2841 s
of wall time and 256 CPU-minutes, against the 30-minute and 150
CPU-minute targets, and the sweep was its largest single load.

## Evidence
The sweep's coupling capacitors start at their steady state (design note on
the settled windows), so its figures settle sooner than the LO leakage that
set tran's window. The compress records of that run were read again over
10 to 20 ns (three leaves extracted, make check, compress at each
corner):

| Corner | OP1dB 20-30 ns (dBm) | OP1dB 10-20 ns (dBm) | Vce max at -4 dBm, 20-30 / 10-20 ns (V) | Vce min core at -4 dBm, 20-30 / 10-20 ns (V) | Small-signal gain, 20-30 / 10-20 ns (dB) | LO at step 0, 20-30 / 10-20 ns (dBm) |
|---|---|---|---|---|---|---|
| tt | -1.4376 | -1.4508 | 1.4366 / 1.4364 | 0.3787 / 0.3785 | 1.6563 / 1.6564 | -49.751 / -49.710 |
| ss_cold | -2.1048 | -2.1162 | 1.4485 / 1.4482 | 0.3891 / 0.3889 | 2.1795 / 2.1795 | -46.780 / -46.773 |
| ff_hot | -1.1411 | -1.1518 | 1.4353 / 1.4349 | 0.3666 / 0.3665 | 1.0522 / 1.0524 | -52.538 / -52.369 |

OP1dB moves by 0.013 dB at most and the Vce figures by 0.4 mV. The LO
feedthrough moves by 0.17 dB at ff_hot, which the model fit's feedthrough
factor kft would take up.

## Fix
Each step after the first runs 20 ns and the sweep reads 10 to 20 ns
(`COMPRESS_WINDOW` in upmix/post.py). The first step, the small-signal
reference at -20 dBm, still runs 30 ns: the model fit reads the LO
feedthrough and the acceptance gain there over tran's 20 to 30 ns window,
so kft is read as before. The Vce extremes are taken inside 10 to 20 ns
only. The model's own compression deck runs the same stimulus. Together
these cut a sweep from 450 ns to 310 ns of simulated time.

tests/test_model.py and tests/test_post.py check that the steps are read
from 10 ns, the first step's feedthrough from 20 ns, and that Vce outside
the window is not read.
