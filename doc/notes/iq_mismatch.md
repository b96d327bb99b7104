# Mismatch of the quadrature pair

## Where the image comes from
Mismatch was applied to one block at a time at tt (LO at 1.8 GHz, acceptance
drive, the ssbmc deck on the schematic), outside CI on 2026-12-25. Each run
took a sample's deck from `signoff sim ... --samples 20` and switched every
device outside the target block to a copy of the kit's nominal model that
still makes its random draws but does not apply them. The target block then
carries exactly the mismatch of the whole-part sample of the same seed.
With every device nominal the runs gave 53.81 dBc and -46.96 dBm, and with
every device mismatched seeds 1 and 2 equal signoff's own samples. (The
kit's mm_ok=0 switch does not serve: it takes no draw, and it moves a
resistor by one sigma instead of leaving it nominal.) The table gives the
design before the mend below. Image rms is the image amplitude that
mismatch adds to the nominal image, over the upper sideband.

| Mismatch on | Samples | Suppression, worst | median | LO at RF, worst | median | Image rms |
|---|---|---|---|---|---|---|
| none | 1 | 53.8 dBc | 53.8 dBc | -47.0 dBm | -47.0 dBm | 0 |
| whole part | 20 | 42.6 dBc | 51.1 dBc | -39.1 dBm | -43.6 dBm | 0.27 % |
| lo_split | 20 | 45.1 dBc | 55.8 dBc | -46.9 dBm | -47.0 dBm | 0.13 % |
| both lo_path | 20 | 45.6 dBc | 52.6 dBc | -46.8 dBm | -46.9 dBm | 0.16 % |
| both gilbert_core | 20 | 46.2 dBc | 53.5 dBc | -38.8 dBm | -43.5 dBm | 0.20 % |
| balun | 12 | 53.8 dBc | 53.8 dBc | -46.6 dBm | -46.9 dBm | 0 |
| bias_iq with bias | 12 | 53.8 dBc | 53.8 dBc | -46.7 dBm | -47.0 dBm | 0 |

No block sets the suppression alone. The image power splits about 48 % to
the Gm-and-quad groups, 32 % to the LO paths and 20 % to the split, and the
three add in power to the whole part's. Splitting each block further by the
same method (5 to 9 seeds a group) found the devices: the 24 Gm units of
each group, the two pre-gain units of each LO path, and the split's two
50 ohm resistors (6u by 0.89u). The quads, the emitter and load resistors,
the limiting pairs, the tails and the split's capacitors add little. The
LO at the RF port comes from the Gm units alone, as in the single mixer.
The kit gives each npn13G2 unit its own 10 % area spread whatever its size,
so only more units in parallel average it down.

## Mend
The Gm units belong to gilbert_core, which the single mixer instances too,
so they stay as they are; 24 units a side at half the current would halve
that share and cost 48 units a group. The pair's own blocks were mended:

- lo_split: each 50 ohm rppd is 24u by 4.35u, twenty times the area. Over
  seeds 1 to 12 with mismatch on the split alone the worst went from
  45.1 dBc to 51.9 dBc, and the whole part's worst from 42.6 dBc to
  44.9 dBc; nominal went from 53.8 dBc to 54.5 dBc.
- lo_path: the pre-gain has four units at 0.6 mA in place of two at
  1.2 mA, at the same stage current. Averaging twice the units should
  halve that share's image power; it was not run with mismatch on its own.

With both mends the signoff run of frieze_iq of 2026-12-25 on the
schematic gave a worst of 42.8 dBc and -35.8 dBm over its 20 samples, and
45.7 dBc and -36.1 dBm with the quad of six units a device. The draws
differ from those above, because the pre-gain has two more units.

## Record of 200 samples
`make iq-mismatch` of 2026-12-25 on the tree of commit 5a2961a, schematic, tt, acceptance drive, 20 ohm
EN driver, after the mend and with the quad of six units a device:

| Figure | Worst | Samples past the row | Median | Spread | Standard deviation |
|---|---|---|---|---|---|
| Sideband suppression | 41.7 dBc (sample 77) | 0 under 30 dBc | 51.4 dBc | 34.7 dB | 5.9 dB |
| LO at the RF port | -35.3 dBm (sample 45) | 0 over -25 dBm | -43.7 dBm | 34.3 dB | 5.6 dB |

No sample falls under 35 dBc either. The worst of 200 lies 11.7 dB clear of
the 30 dBc row and 10.3 dB clear of the -25 dBm row. With three quad units
a device the same record gave 40.0 dBc (sample 77) and -34.4 dBm (sample
34).
