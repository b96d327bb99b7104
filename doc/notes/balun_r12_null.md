# Balun R12 at the LO null

## Failure
With R12 at 12 ohm, the value that balances the two balun paths resistively
(R12 + 1/gm(CE) + RE/8 equal to half of R11 + 1/gm(EF) + RE/8 + Rsource/beta),
the LO at the RF port was -51.6 dBm at tt with no mismatch. Sweeping R12 put
the deepest 1.8 GHz null near 15.6 ohm (-61.9 dBm). The resistive balance
leaves out the phase that the EF path loses at 1.8 GHz, so it lands about
25 % low.

## Fix
R12 is 15.6 ohm (rsil, 10 um by 21 um) and the VCE replica's emitter resistor
is eight times that (125 ohm), so the CE stack keeps its current. The larger
R12 costs 0.74 dB of conversion gain, which the core load takes back by
going from 240 to 280 ohm (DL 0.84 V). The Gm current mismatch still sets the
worst LO over the mismatch samples (-29.2 dBm at tt), so the deeper null does
not move row lo_leak_mismatch.

## LO null against R12
These runs used a scratch deck outside CI with the committed cells at tt
(typical models, 2.5 V, 27 C), EN through 20 ohm, the LO source straight on the
pin, no mismatch, and a 10 ns coherent window after 30 ns. R12 alone was
changed; the VCE replica was left as designed, as a wrong R12 value would
leave it.

| R12 | Change | Conversion gain | LO at the RF port |
|-----|--------|-----------------|-------------------|
| 10.9 ohm | 30 % low | +2.47 dB | -48.8 dBm |
| 15.6 ohm | as designed | +1.45 dB | -60.7 dBm |
| 20.3 ohm | 30 % high | +0.73 dB | -51.7 dBm |

The signed-off tran bench (package, board capacitors, 20 ohm EN driver) gives
-58.6 dBm at tt for the design value.
