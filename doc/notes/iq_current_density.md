# Current density in the quadrature pair

## Failure
The current-density bench (em) and its row em_ratio serve the single mixer,
whose deck it writes itself; the pair has no such row. Its resistors were
sized by hand for their ff_hot currents. A check of every kit resistor of
frieze_iq at the operating point at ff_hot with a stiff EN driver (the ssb
deck's operating point on the schematic, body currents of all 139 resistors
against the limits of `upmix.em`, on 2026-12-25) found the pre-gain's
bypassed emitter resistor xrgs at 3.12 mA in 3 um of rppd, 0.87 of the
limit, over the 0.8 that the project holds.

## Cause
It was sized for 2.8 mA. With a stiff EN driver VLO sits higher, and at
ff_hot the stage runs at 3.1 mA.

## Fix
xrgs is 4 um wide and 4.845 um long, the same 331 ohm at tt (331.4 against
331.5 ohm in a scratch operating point), 0.65 of the limit. The same check
then gave these largest ratios:

| Resistor | Current | Width | Ratio |
|---|---|---|---|
| balun R12 and R11 (rsil, the mixer's) | 11.8 mA | 18 um | 0.74 |
| balun EF collector (rppd, the mixer's) | 11.8 mA | 14 um | 0.70 |
| each path's pre-gain emitter xrgs | 3.12 mA | 4 um | 0.65 |
| each path's pre-gain feed xrfg | 3.12 mA | 4 um | 0.65 |
| each path's pre-gain load xrgc | 3.12 mA | 5 um | 0.52 |
| VLQ drop and its sink's emitter | 1.24 mA | 2 um | 0.52 |

The split's resistors and the LO termination carry no DC. At 0 dBm of LO
the termination's 10 um rsil carries 6.9 mA peak against 8.7 mA of contact
limit (0.79), and each 24 um split resistor about 0.9 mA peak.
