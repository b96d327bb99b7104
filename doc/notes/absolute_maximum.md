# Absolute maximum drive

## Failure
Nothing stated how much drive the part survives. The 1.5 V row holds up to
-4 dBm of output, and an overdriven IF or LO pushes HBTs past it.

## Record
`make absmax` sweeps, at every corner with EN driven stiffly, the IF power a
tone from -20 dBm to +14 dBm with the LO at -3 dBm, and the LO power from
-3 dBm to +18 dBm with the IF at -20 dBm a tone. At each step it takes the
largest Vce of every unit over a 30 ns run, and it interpolates the drive at
which the first unit reaches 1.5 V. The run of 2026-12-25 on the tree of
commit 5a2961a (three leaves extracted, quad of six units a device) gave:

| Corner  | IF a tone | First unit over 1.5 V | LO       | First unit over 1.5 V |
|---------|-----------|-----------------------|----------|-----------------------|
| tt      | -2.8 dBm  | balun EF              | +8.0 dBm | LO buffer             |
| ss_cold | -3.7 dBm  | balun EF              | +7.9 dBm | LO buffer             |
| ff_hot  | -3.0 dBm  | balun CE              | +7.1 dBm | Gm, CM to its emitter |

The run of 2026-12-24, with the quad of three units, the core and LO buffer
extracted and the bias bank as a schematic, had put the first unit over
1.5 V at -3.6, -4.3 and -2.8 dBm of IF (the quad at tt and ss_cold) and at
+8.0, +7.8 and +7.5 dBm of LO.

The datasheet therefore rates the IF at -5 dBm available a tone and the LO
at +7 dBm, each with the other at its acceptance drive. Both lie above the
acceptance drive (IF -20 dBm, LO -3 dBm) and the IF rating lies under the
input 1 dB compression point.

## At 2.625 V and -40 C
The three corners leave out 2.625 V at -40 C, where the gain is highest.
The absmax bench was run there on 2026-12-25, three leaves extracted, on
the tree of commit e53a189: with slow models as corner ss_cold_high of
`signoff/crossings/frieze_upmix_crossings.toml`, with fast and typical
models from a scratch configuration outside the tree that includes
`signoff/frieze_upmix.toml` and adds the same corner with process ff and
res, cap and hbt bcs, and with process tt and the kit's typical models.

| Models | IF a tone | First unit over 1.5 V | LO       | First unit over 1.5 V |
|--------|-----------|-----------------------|----------|-----------------------|
| fast   | -6.4 dBm  | balun CE              | +8.6 dBm | LO buffer             |
| typical| -5.8 dBm  | balun CE              | +8.1 dBm | LO buffer             |
| slow   | -5.1 dBm  | balun CE              | +7.5 dBm | LO buffer             |

The IF rating of -5 dBm therefore holds at the three corners only; the LO
rating of +7 dBm holds at these points too. The whole-part record of
`make crossings` (same day, same cells, EN at 20 ohm) puts 1.58 V and
1.52 V on the balun's CE at -5 dBm a tone with fast and slow models. The
ratings were kept and the datasheet states where the IF rating stops.
