# Enable settling of the quadrature pair

## Failure
The pair's enable bench charges four 1 nF IF coupling capacitors after EN
rises, twice the single mixer's. With the single mixer's bias bank and one
helper QH, VLOB (which follows VB through its replicas) settled in 818 ns at
tt and had not settled within the 1.5 us record at ss_cold (last leaving
the 1 % band at 1.36 us), against the 1000 ns row. The signoff run of
frieze_iq of 2026-12-25 on the schematic gave those figures.

## Cause
VB's charge comes through QH, whose collector hangs on the EN follower
through 100 ohm. At ss_cold the follower's node sits only about 0.4 V above
VB, so that resistor caps the charging current at a few milliamperes, and
four capacitors take twice as long as two.

## Fix
bias_iq adds a second helper QH2 with its own follower of two units from EN
and its own 100 ohm collector resistor. QH2 shares QH's base and emitter,
so the loop from X to VB still sees one follower, and it carries no
current that QH did not. The single mixer's bias bank is instanced
unchanged. `signoff sim signoff/frieze_iq.toml enable` on the schematic
then gave 502 ns at tt and 742 ns at ss_cold.
