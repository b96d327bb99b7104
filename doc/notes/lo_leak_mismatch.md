# LO leakage under mismatch

## Failure
The worst of the 20 locked mismatch samples at tt was -29.3 dBm against the
-25 dBm row, with a spread of 23 dB, and the worst of 200 samples of the
first-cut cells was -25.5 dBm, 0.5 dB inside the row. With the levels of the
compression rebudget and six Gm units a side, one sample of 200 on the
schematic core reached -25.0 dBm.

## Dominant block
The kit's device models take an instance parameter mm_ok. With mm_ok=0 on
every device the 20 samples were identical (-52.0 dBm), so mismatch was then
switched on one block at a time in a scratch copy of the first-cut cells
(tran bench, tt, seeds 1 to 20). The rms column is the rms of the change of
the 1.8 GHz output phasor from the all-frozen run, which adds up by block.
Blocks without mismatch draw no random numbers, so each row holds fresh draws
of the same statistics rather than the full run's samples.

| Block with mismatch | Worst of 20 | Spread | Mean | rms |
|---------------------|-------------|--------|------|-----|
| every block | -29.3 dBm | 23.4 dB | -39.5 dBm | -35.2 dBm |
| bias | -49.8 dBm | 4.1 dB | -51.5 dBm | -68.8 dBm |
| LO buffer | -51.4 dBm | 1.8 dB | -52.2 dBm | -76.9 dBm |
| Gm HBTs | -33.5 dBm | 19.4 dB | -41.4 dBm | -39.2 dBm |
| Gm emitter resistors | -38.8 dBm | 13.9 dB | -47.2 dBm | -45.9 dBm |
| Gm units, HBT and resistor | -32.4 dBm | 18.9 dB | -41.0 dBm | -39.1 dBm |
| quad | -40.1 dBm | 13.0 dB | -46.0 dBm | -45.6 dBm |
| loads | -51.9 dBm | 0.3 dB | -52.0 dBm | -90.5 dBm |
| balun | -51.3 dBm | 1.5 dB | -51.9 dBm | -78.6 dBm |

Over 200 samples the Gm units carry about 62 % of the mismatch power and the
quad about 12 %; every other block is under 0.1 %. The leakage follows the DC
difference between the CP and CM currents sample by sample (26 uA standard
deviation), which the quad switches into LO at the output. The kit gives every
npn13G2 a 10 % area sigma whatever its size, so only more units average it.
A steeper LO at the quad lowers the quad's share (-45.6 to -52.1 dBm for
171 to 245 mV of LO peak) but leaves the Gm share.

## Mends tried
Each was judged on the first-cut cells, tran bench at tt, nominal gain and
supply power.

| Mend | Worst of 20 | Worst of 200 | Spread of 200 | Gain | Supply |
|------|-------------|--------------|---------------|------|--------|
| none | -29.3 dBm | -25.5 dBm | 28.6 dB | 1.43 dB | 63.8 mW |
| 12 units a side, same current, 762 ohm | -32.9 dBm | -29.7 dBm | 44.6 dB | 1.68 dB | 65.5 mW |
| 24 units a side, 1.87 kohm, LO buffer gain up | -36.9 dBm | -32.9 dBm | 24.7 dB | 1.25 dB | 64.1 mW |

The last mend needs 0.23 V across each emitter resistor and 40 % more LO
swing at the quad, which the compression rebudget cannot give at 2.375 V: the
quad and Gm floors at -4 dBm of output lie within 0.06 V of the 0.3 V target.

## Fix
The Gm pair has twelve units a side at 0.235 mA, each with its own 560 ohm
emitter resistor (2 um by 4.05 um), so the degeneration voltage and the
headroom stay as rebudgeted. On the schematic core (no wire loads) the worst
of 200 samples went from -25.0 dBm (six units) to -31.4 dBm, and the gain rose
by 0.45 dB at tt. The record of the signed-off design is in the next section.

## Record
`make mismatch` runs 200 samples at tt outside CI and prints the record.
The design with twelve Gm units a side and six quad units a device, with
the three leaves extracted, gave in the run of 2026-12-25 on the tree of
commit 5a2961a:

| Samples | Worst | Above -25 dBm | Spread | Standard deviation |
|---------|-------|---------------|--------|--------------------|
| 200 | -31.1 dBm (sample 125) | 0 | 22.5 dB | 5.3 dB |

With three quad units a device and the extracted core, one run had given a
worst of -30.7 dBm (sample 17) with a standard deviation of 5.1 dB. Before
the delta-Vbe sink was added to the bias bank, the same seeds gave a
worst of -32.8 dBm (sample 151) with a standard deviation of 5.0 dB. The
sink's four units and diode take draws of their own, and the device order
decides which draw each device takes (see below), so the two runs are not
the same samples.

Over the same 200 seeds the design with six Gm units a side on the
extracted core gave a worst of -28.7 dBm with a standard deviation of
7.7 dB. The device order of a netlist decides which random draw each device
takes, so the same design gives other samples on the schematic and on the
extracted core: with six Gm units a side it reached -25.0 dBm on the
schematic core and -28.7 dBm on the extracted one.
