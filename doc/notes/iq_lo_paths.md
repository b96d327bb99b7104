# LO paths of the quadrature pair

## Design
The RC-CR split (50 ohm rppd, 1.77 pF cap_cmim) gives each path about
28 mV at -3 dBm of LO by hand calculation. Each path is a CE pre-gain
(four units at 2.35 mA in all, 8 ohm unbypassed, 320 ohm load, 17 dB into
the pair's node) followed by a differential pair of two units a side whose
other input sits at VLQ, about 0.44 V under VCC, through a 5 pF AC ground. The pair's tail is eight
Gm-unit replicas of VB, 1.88 mA at every corner, and its 270 ohm load sets
the LO peak at the quad's LOP. A path drew 4.22 mA at tt in the scratch
decks below, under the 4.7 mA of the single mixer's LO buffer. Those decks
ran before the pre-gain went from two units to four and the split's
resistors were widened for matching (design note on the pair's mismatch),
and before the second VB helper.

The split's outputs are 90 degrees apart for any load that is equal on both,
so the paths' input capacitance does not enter C. Matching the two loads
matters instead: about 31 fF between the LOI and LOQ wiring costs a degree.

## Failures on the way
Scratch decks of both paths, both quads and the balun (LO at 1.7, 1.8 and
1.9 GHz and -6, -3 and 0 dBm, three corners) showed three couplings between
the paths. Each was found by reading the LO fundamental at each node of the
chain.

| Failure | Cause | Fix |
|---|---|---|
| I and Q pulled toward each other by about 2.5 degrees | Both quads' LOP reach the shared VLOB through 2 kohm, and VLOB had no capacitor | 10 pF on VLOB in bias_iq |
| 0.2 dB between the I and Q LO swings | The LO port's return puts about 5.8 mV on VEELO; with the pair's feed decoupled to VEELO it reached both LOP alike against the quads' LOM on VEE | The pair's feed (20 ohm, 10 pF) decouples to VEE; only the pre-gain's feed follows VEELO |
| About 1 degree of phase error | VB carries about 2.5 mV of LO from the quads' Gm collectors, which reached the tails | 1 kohm and 5 pF between VB and each tail's bases |

The first pre-gain gave 15 dB, and at ff_hot with -6 dBm of LO the pair was
not yet limiting (the I and Q swings were 1.3 dB apart). 17 dB brings the
worst case to 0.82 dB at LOP (ff_hot, 1.7 GHz, -6 dBm), 0.3 dB or less at
-3 dBm; the phase error stays under 0.16 degrees. The quads limit the rest,
so the sideband suppression rows hold at every corner. The aim of 0.1 dB at
LOP is met only at tt at -3 and 0 dBm; a second limiting pair of about 1 mA
a path would reach it, and is not built.

The LO peak at LOP is 0.20 V to 0.29 V over corners and drive (ss_cold the
largest, ff_hot the smallest), a little under the aim of 0.25 V to 0.3 V at
ff_hot, because the node's capacitance takes more of the pair's square wave
there.
