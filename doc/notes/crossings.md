# Crossing runs

## Runs
`make crossings` runs two records outside CI. The first runs the tran, s22,
stab, enable and compress benches once at four crossings of the
specification's ranges with the three leaves extracted (configuration
`signoff/crossings/frieze_upmix_crossings.toml`). The table gives its main
figures from the run of 2026-12-25 on the tree of commit 5a2961a (the six-unit
quad below).

| Figure | ss_cold_high | ff_hot_low | res_slow_hbt_fast | res_fast_hbt_slow |
|--------|--------------|------------|-------------------|-------------------|
| Process, supply, temperature | ss, 2.625 V, -40 C | ff, 2.375 V, 85 C | res wcs, hbt bcs, 2.5 V, 27 C | res bcs, hbt wcs, 2.5 V, 27 C |
| Conversion gain | +2.82 dB | +1.18 dB | +2.72 dB | +0.89 dB |
| LO at the RF port | -47.2 dBm | -52.3 dBm | -47.4 dBm | -52.4 dBm |
| S22 | -11.6 dB | -12.0 dB | -13.4 dB | -11.2 dB |
| Largest Vce over the run | 1.20 V | 1.04 V | 1.05 V | 1.12 V |
| Supply power | 68.2 mW | 65.8 mW | 63.3 mW | 70.5 mW |
| Phase margin | 72.7 deg | 70.5 deg | 72.5 deg | 71.1 deg |
| Bias settling | 499 ns | 334 ns | 374 ns | 481 ns |
| Output 1 dB compression (target -2.5 dBm) | -0.41 dBm | -1.50 dBm | -0.38 dBm | -1.91 dBm |
| Largest Vce at -4 dBm out (target 1.5 V) | 1.451 V | 1.343 V | 1.367 V | 1.431 V |
| Smallest quad or Gm Vce at -4 dBm out (target 0.3 V) | 0.424 V | 0.323 V | 0.316 V | 0.422 V |

Every row of the specification and every target of the project's own holds
at these four crossings, apart from the three disabled-state rows that
`signoff/pending` lists for every corner.

The second runs bench top_compress on the whole part extracted, on the
board of README section 2, at tt and at all eight combinations of slow or
fast models (res, cap and hbt alike), 2.375 V or 2.625 V, and -40 C or 85 C
(configuration `signoff/crossings/top_crossings.toml`, which adds six
corners to the top's tt, ss_cold and ff_hot). It steps one IF tone at
100 MHz from -8 dBm to -2 dBm in 1 dB steps, with the LO at -3 dBm, and
interpolates the IF drive, the largest Vce of any HBT and the smallest Vce
of any quad or Gm unit at 1.9 GHz output of -4 dBm, once with the EN driver
at 20 ohm and once stiff (1 mohm). Row compression_vce_top holds the
largest to 1.5 V and row compression_vce_floor_top the smallest to the
project's 0.3 V. The table gives the 20 ohm run of 2026-12-25 on commit
5a2961a (six-unit quad) beside the same bench on the tree before it (three
units a device), and the stiff run of the same day on the same cells.

| Corner | IF for -4 dBm, before / now | Largest Vce, before / now / stiff EN | Smallest quad or Gm Vce, before / now / stiff EN |
|--------|------------------------------|--------------------------------------|--------------------------------------------------|
| tt, 2.5 V, 27 C | -5.28 / -5.72 dBm | 1.437 / 1.385 / 1.389 V | 0.379 / 0.373 / 0.379 V |
| ss, 2.375 V, -40 C (ss_cold) | -5.72 / -6.43 dBm | 1.449 / 1.390 / 1.392 V | 0.389 / 0.394 / 0.399 V |
| ss, 2.625 V, -40 C | -5.96 / -6.60 dBm | 1.472 / 1.452 / 1.430 V | 0.422 / 0.424 / 0.430 V |
| ss, 2.375 V, 85 C | -3.42 / -4.03 dBm | 1.511 / 1.448 / 1.452 V | 0.290 / 0.285 / 0.289 V |
| ss, 2.625 V, 85 C | -3.78 / -4.32 dBm | 1.538 / 1.475 / 1.479 V | 0.332 / 0.324 / 0.330 V |
| ff, 2.375 V, -40 C | -6.66 / -7.07 dBm | 1.355 / 1.329 / 1.317 V | 0.438 / 0.435 / 0.441 V |
| ff, 2.625 V, -40 C | -6.84 / -7.22 dBm | 1.495 / 1.486 / 1.461 V | 0.464 / 0.460 / 0.466 V |
| ff, 2.375 V, 85 C | -4.43 / -4.81 dBm | 1.390 / 1.343 / 1.348 V | 0.333 / 0.323 / 0.329 V |
| ff, 2.625 V, 85 C (ff_hot) | -4.67 / -5.02 dBm | 1.435 / 1.428 / 1.397 V | 0.366 / 0.356 / 0.363 V |

The largest Vce now lies in the quad's OUTM device on CM at ss and 85 C,
at tt and at ff, 2.375 V and 85 C, and in the balun's CE at ff, 2.625 V and
-40 C (1.486 V); the other corners were not read by device.
With -4 dBm of output no HBT passes 1.5 V at any of these nine corners with
either EN driver; the stiff driver moves the largest Vce by -31 mV to
+4 mV. At tt, ss_cold and ff_hot this record is also the stiff-driver case
of row compression_vce, which CI runs at 20 ohm only (on the whole part
extracted here, on the three leaves in CI).
The quad's floor misses the project's 0.3 V at ss, 2.375 V and 85 C, as it
did before, and stands in `signoff/pending`. The quad's DC Vce there is
32 mV lower than at 2.625 V, and the core swings furthest there for -4 dBm
of output. The whole-part decks start from gmin stepping at 85 C, as
top_gain does (design note on the operating-point NaN).

## Quad above 1.5 V at slow models and 85 C

### Failure
With the quad at three units a device, the quad device on OUTM whose base
is LOP reached 1.538 V with -4 dBm of output at ss, 2.625 V and 85 C, and
1.511 V at 2.375 V (before column above). Row compression_vce runs at tt,
ss_cold and ff_hot only, and the first record's crossings never put slow
models hot.

### Cause
The quad sits near 1 V of DC Vce at every corner, and the swing on OUTM and
the LO on the common emitters add the rest. At slow models and 85 C the
gain is lowest, so the IF drive for -4 dBm of output is highest. A side of
the Gm pair then peaks near 5.2 mA, 1.7 mA a unit of a three-unit device,
near the fT peak at the on device's low Vce (npn13g2_ft.csv), where its Vbe
rises steeply. CM carried 55 mV of IF, and it was lowest at the IF peak
that also puts OUTM highest, across the quad device that is off then.

### Scratch runs
Single changes were tried at ss, 2.625 V and 85 C by editing a copy of the
whole part's extracted netlist (added units without their wiring), with the
IF at -5, -4 and -3 dBm.

| Change | IF for -4 dBm | Largest Vce | Smallest quad or Gm Vce |
|--------|---------------|-------------|-------------------------|
| none | -3.78 dBm | 1.538 V | 0.332 V |
| VLOB 30 mV higher | -3.78 dBm | 1.505 V | 0.300 V |
| R11 24 to 22 ohm | -3.82 dBm | 1.538 V | 0.335 V |
| R12 15.6 to 14 ohm | -4.07 dBm | 1.525 V | 0.352 V |
| balun coupling capacitors 2 to 4 pF | -3.90 dBm | 1.532 V | 0.341 V |
| Gm current 12 % higher (Gm and VB-replica emitter resistors) | -4.48 dBm | 1.535 V | 0.324 V |
| LO buffer RC 185 to 165 ohm | -3.22 dBm | 1.538 V | 0.334 V |
| quad of four units a device | -4.24 dBm | 1.506 V | 0.333 V |
| quad of five units a device | -4.44 dBm | 1.485 V | 0.330 V |
| quad of six units a device | -4.54 dBm | 1.471 V | 0.326 V |

A DC shift moves the peak and the floor together, and at 2.375 V the floor
was already under 0.3 V, so only a smaller swing or a smaller Vbe step in
the quad could help. The balun changes move the peak by under 15 mV, R12
moves the mixer off its LO null, and S22 at ff, 2.625 V and -40 C (-8.1 dB)
leaves no room to lower R11. More quad units lower both the on device's Vbe
step (the IF component on CM fell from 55 mV to 39 mV at six units) and its
DC Vbe, and raise the gain.

### Fix
The quad has six units a device (`cells/gilbert_core.sp`). The layout draws
a second quad row, the first reversed and offset by half a column, so the
upper units' straps pass between the lower ones and all six units of every
device share one centroid. The core grew from 348.7 um to 354.4 um wide.
With the core drawn and extracted, the whole part's largest Vce with
-4 dBm of output is 1.475 V at ss, 2.625 V and 85 C and 1.448 V at 2.375 V
(table above). At the locked corners the gain rose by 0.27 dB to 0.54 dB
and the output 1 dB compression point on the transistors by 0.52 dB to
0.66 dB (README section 3). The quad's LOP load rose
from 54 fF to 89 fF at tt (12 bases and their wiring), so the LO buffer's
own row lo_peak now reads 0.1501 V at ss_cold against its 0.15 V, and the
mixer's ff_hot decks needed the start nodeset of the design note on the
operating-point NaN.

## Quad headroom against temperature
Before the change, a quad unit reached 1.504 V at -4 dBm of output at
ss_cold_high, and one fell to 0.283 V at ff_hot_low. The quad's Vce sits
near its own Vbe plus the VLOB offset below the load drop. Vbe is largest
cold, and the offset then had a share from a VLO replica that grew with VCC,
so both were largest at ss_cold_high and smallest at ff_hot_low.

The VLO replica sink on VLOB was replaced by a delta-Vbe sink: four units at
a fifth of a diode unit's current density over 128 ohm, fed from EN, which
sinks about 0.42 mA at 27 C through a 1.6 kohm drop. Its share of the VLOB
drop grows with temperature and hardly with VCC, and the VLOB resistor went
from 0.93 to 0.84 kohm to keep the level at tt. With it the three-unit
quad's peak was 1.476 V at ss_cold_high and its floor 0.322 V at
ff_hot_low. At the locked corners the compression bench's extremes moved by
0.023 V at most (the floor at ff_hot rose from 0.33 to 0.35 V), and every
row held there.

## Output compression at res_fast_hbt_slow
With the six-unit quad the output compresses 1 dB at -1.91 dBm at
res_fast_hbt_slow, with +0.89 dB of gain, which meets the project's
-2.5 dBm (run above). The three-unit quad compressed there at -3.07 dBm with
+0.01 dB of gain, and at -3.19 dBm once the three leaves were drawn (run of
2026-12-24), and the item stood in `signoff/pending` until this change.

A split of the compression sweep by stage showed that every corner
compresses 1 dB at about the same drive (-2 dBm), so the output point
follows the small-signal gain. The gain there was 1.7 dB under tt: the Gm
stage lost 0.7 dB because its degeneration and the load shrink with fast
resistors while IREF holds the Gm current, and the quad lost 1.1 dB because
the LO at the buffer collector is 148 mV against 173 mV at tt. The three
attempts below were made on the three-unit quad and none was kept. The
six-unit quad switches with more gain from the same LO.

| Attempt | Change | Output 1 dB compression at res_fast_hbt_slow | Outcome |
|---------|--------|-----------------------------------------------|---------|
| 1 | delta-Vbe sink on VLOB (the change above) | -3.07 dBm | headroom is not the limit; kept for the quad targets |
| 2 | a Vbe share in the reference: the VB bleed moved across QR's base and emitter (1 kohm), QR's emitter resistor 680 to 135 ohm, C(X) 2 to 5.7 pF, so the Gm current rises with fast rppd (+7.6 % there) | -2.86 dBm | not kept: settling at ss_cold rose to 921 ns, OIP3 at ss_cold fell to 10.08 dBm, and the cell needs 2500 um2 more cmim |
| 3 | LO buffer gain: its unbypassed emitter resistor from l = 0.88 um to 0.66 um (about 30 to 24 ohm), compress bench at res_fast_hbt_slow and ss_cold_high only | -2.52 dBm | not kept: still short, and the largest Vce at -4 dBm there rose to 1.494 V against the 1.5 V target, so a larger step trades one miss for another; a change of the LO drive moves every corner and the LO leakage rows |
