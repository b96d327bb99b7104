# The shared balun's LO null in the quadrature pair

## Question
R12 (15.6 ohm) was set by simulation for the deepest 1.8 GHz null of the
single mixer, with one core driving the balun (design note on the balun R12
null). In frieze_iq both Gm-and-quad groups sum into the same loads, and
their quads switch 90 degrees apart with about 0.25 V of LO each in place of
the single mixer's 0.17 V, so the LO common mode at OUTP and OUTMT has
another phase and size. The null was therefore checked again with both
groups summing.

## Runs
The pair's ssbmc deck (acceptance drive, 20 ohm EN driver, 10 ns to 20 ns
window, no mismatch) was run on the schematic with R12 alone changed, by
its rsil length, through `signoff sim` on copies of the configuration in a
scratch tree on 2026-12-25. The VCE replica was left as designed.

| R12 (rsil length) | LO at the RF port, tt | ss_cold | ff_hot | Gain, tt |
|---|---|---|---|---|
| 12.5 ohm (31.0 um) | -50.7 dBm | -47.7 dBm | -52.0 dBm | +4.39 dB |
| 14.0 ohm (34.9 um) | -48.5 dBm | -45.7 dBm | -50.4 dBm | +4.07 dB |
| 15.6 ohm (38.8 um), as drawn | -47.0 dBm | -44.3 dBm | -49.0 dBm | +3.80 dB |
| 17.2 ohm (42.7 um) | -45.8 dBm | -43.2 dBm | -47.8 dBm | +3.55 dB |

Sideband suppression moved by under 0.2 dB over the four values at every
corner.

## Choice
In the pair the LO at the RF port falls steadily as R12 shrinks, so its
null lies below 12.5 ohm, under the single mixer's 15.6 ohm. R12 stays at
15.6 ohm. The balun is one subcircuit that both top cells instance, and the
single mixer keeps its figures only with its own null. At 15.6 ohm the pair
keeps at least 9 dB to its -35 dBm row at every corner (-44.3 dBm at
ss_cold). Should the pair's balun be drawn as a cell of its own, about
12 ohm or less would gain it 3 dB or more.
