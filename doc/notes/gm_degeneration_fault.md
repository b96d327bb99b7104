# Planted Gm degeneration fault

## Slip
The planted circuit fault `tests/faults/gm_degeneration.patch` draws the
24 Gm emitter resistors 1.65 um long, the length of the IF termination
resistors beside them in the schematic, instead of 4.05 um. The schematic
and the layout carry the same slip, so LVS still matches (checked with
`signoff run signoff/core.toml --only lvs` on a patched copy). The bias
bank's VB replica keeps its own 560 ohm, so the core's Gm current about
doubles and the load drop takes the quad's headroom. Row op1db, on the model
fitted in the same run, caught it at every corner in the runs below.

## Slips tried
Each slip was run through bench model on a patched copy at the corners
given, with the extracted core unless the row says schematic. A missing
figure means that the bench stopped at that corner.

| Gm emitter resistors | Model OP1dB tt | ss_cold | ff_hot | Outcome |
|----------------------|----------------|---------|--------|---------|
| IFM side 1 um by 4.05 um (1.1 kohm), schematic | -2.79 dBm | not run | -2.55 dBm | missed |
| IFM side 2 um by 2.05 um (about 280 ohm), schematic | -4.31 dBm | not run | -3.29 dBm | missed at ff_hot |
| IFM side 2 um by 1.05 um (about 150 ohm) | -12.1 dBm | none | -12.6 dBm | at ss_cold the LO at the RF port reached -1.4 dBm and the gain rose by 7 dB with drive before it fell, so the sweep has no 1 dB compression point and the bench stops; a stopped bench is no catch |
| both sides 2 um by 2.05 um | -4.07 dBm | none | -3.01 dBm | missed at ff_hot; at ss_cold the gain rose faster than the LO drive and the LO fit stopped |
| both sides 1 um by 4.05 um | -3.47 dBm | -3.42 dBm | -3.69 dBm | missed: the gain falls by 5 dB, the output compression by 2 dB only |
| both sides 2 um by 1.55 um | -9.58 dBm | -13.5 dBm | -7.30 dBm | caught at every corner |
| both sides 2 um by 1.65 um (248 ohm) | -8.30 dBm | -11.7 dBm | -6.07 dBm | caught at every corner; the patch uses it |

A one-sided slip unbalances the quad so far that the LO at the RF port
saturates the output before the IF does. A slip to more degeneration lowers
the gain but leaves the quad more headroom, so the output compression moves
little.

## Bench changes on the way
- The transistor two-tone run of the fit read its window from 20 ns. Under
  a large LO leakage the LO skirt of the settling bias reached the product
  bins (a floor of -63.9 dBm against products at -55 dBm), and the bench
  stopped. The window then started at 120 ns, which cost no time because the
  compression sweep ran longer in parallel. Since the fault aims at bench
  compress (below) the model bench no longer runs on the faulted core, and
  the window is back at 20 ns to 120 ns on the nominal core (design note on
  the two-tone window).
- The LO fit refused any slope on the edge of its range. The edges are the
  linear multiplier and the hard switch, both members of the tanh family,
  so the fit now fails only when the gains stray more than 0.5 dB rms from
  the best member. At ss_cold with the 1.55 um slip the gain rose 6.6 dB over
  6 dB of LO drive, and the linear member left 0.28 dB rms.

## Layout script
The layout script hung every Gm resistor from the first resistor's upper
end, so a resistor of another length would have been drawn with its end
off the emitter strap. It now hangs each resistor from its own upper end.
The drawn core is unchanged (compared shape by shape with the previous GDS).

## Row that catches it in the sign-off
Rerunning the model bench at every corner for the fault took about 65
CPU-minutes of the sign-off's 166. The fault now aims at row
op1db_transistors, the compression sweep on the transistors to which the
model's OP1dB is fitted.

The first clean-clone run of that choice did not catch the fault, because
the row gave no value at two corners. At ss_cold the faulted output never
reached -4 dBm (at most -5.32 dBm over the sweep), and the compress post
refused the whole run for want of the Vce at -4 dBm of output. At ff_hot the
faulted core took the thermal NaN at its operating point in spite of the
nodeset, and the post refused the log. The post now leaves out only the two
Vce figures at -4 dBm when the output never reaches it, so their rows fail as
unmeasured, and the compress bench's NaN check moved from its post to `make
check`, which reads the sign-off run's own compress logs. Run on that clean
clone's fault folders, the compress post then gave an OP1dB of -8.19 dBm at
tt, -12.2 dBm at ss_cold and -5.43 dBm at ff_hot, each under the -2.5 dBm
target.
