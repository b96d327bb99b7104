# Unit straps of the balun and LO buffer

## Failure
Each of the 16 balun units (eight EF and eight CE units in the core)
carries 1.476 mA at ff_hot on a 1.6 um Metal1 collector strap. That is 0.92
of the kit's 1 mA/um (SG13G2 Process Specification, section 2.15), above
the 0.8 the project holds. The four LO buffer units carried 1.424 mA each on
1.85 um, 0.77. Neither cell listed its unit straps in its straps file, and
the em bench printed no unit current to hold them against, so `make rules`
never measured them.

## Fix
The em bench (`upmix/em.py`) now also prints, for each block and collector
net, the largest collector or emitter current of one unit on that net, for
example `i_xcore_xbal_node_unit_ma` for the CE units, `i_xcore_xbal_efc_unit_ma`
for the EF units and `i_xbuf_lc_unit_ma` for the LO buffer. The name
follows the collector net, which the extraction keeps, so the schematic and
the extracted cells print the same names.

The collector straps of the balun and LO buffer units are 2.0 um of Metal1
(COLLECTOR in `layout/place.py`). The Gm and quad units carry less than
0.5 mA and keep 1.6 um, and the bias bank's units leave the collector pin
through a via stack to Metal3 at once. Every balun and LO buffer unit
records its collector strap, the Via1 cuts where it lands, the Via2 cuts on
its emitter and its Metal3 emitter strap. The following table gives their
figures at ff_hot.

| Strap | Current | Drawn | Ratio |
|-------|---------|-------|-------|
| CE collector (ce1 to ce8) | 1.476 mA | Metal1, 2.0 um | 0.74 |
| EF collector (ef1 to ef8) | 1.474 mA | Metal1, 2.0 um | 0.74 |
| CE and EF collector landing | 1.476 mA | 40 Via1 | 0.09 |
| CE and EF emitter cuts | 1.476 mA | 9 Via2 | 0.41 |
| CE and EF emitter | 1.476 mA | Metal3, 1.6 um | 0.46 |
| LO buffer collector (q1 to q4) | 1.424 mA | Metal1, 2.0 um | 0.71 |
| LO buffer collector landing | 1.424 mA | 16 Via1 | 0.22 |
| LO buffer emitter cuts | 1.424 mA | 9 Via2 | 0.40 |
| LO buffer emitter | 1.424 mA | Metal3, 1.6 um | 0.45 |

Supply and ground straps that were missing from the lists are recorded as
well. In the core these are the 24 Gm emitter resistors' straps to VEE
(0.15), the VCC ends of the load halves xrlp1 and xrlm1 (0.44 at their
cuts), the Via1 cuts of the EF collector drop onto EFC (58 cuts, 0.51) and
of R12's VEE end (0.04), and the TopMetal2 VCC riser (0.18). In the bias
bank these are the EN followers' collectors to VCC (0.20 on Metal3), the
VEE ends of xrer, xrsbe, xrsce, xrpn, xrpte and xrbl, and the delta-Vbe
diode's stub to VEE (0.32). The top cell had no unlisted strap with DC
current. Straps that carry no DC (the LO termination's VEELO end,
capacitor plate leads and substrate ties) stay unlisted.

R12's VEE end runs Metal1 and Metal2 side by side down to the VEE bus.
Only the Metal2 (0.59) and the Via1 array between them are measured, both
at the whole stack current.

## Results
`make rules` now measures 333 straps, against 171 before. The following
table gives the largest ratio of each cell at ff_hot.

| Cell | Straps | Largest ratio | Strap |
|------|--------|---------------|-------|
| core | 126 | 0.74 | ce1 to ef8 collectors, 1.476 mA on 2.0 um of Metal1 |
| bias | 125 | 0.76 | xrtc_lower_strap, 1.499 mA on 1.96 um of Metal1 |
| lo_buffer | 31 | 0.71 | q1 to q4 collectors and the VCC, LC and EB buses |
| frieze_upmix | 51 | 0.71 | buffer_vcc_strap, 5.690 mA on 4.0 um of Metal2 |

The wider straps leave the single mixer's figures unchanged at tt (tran
bench, `signoff sim signoff/frieze_upmix.toml tran --corner tt --samples 0`),
as the following table shows.

| Figure | Before | After |
|--------|--------|-------|
| cg_db | 1.65667 dB | 1.65626 dB |
| lo_leak_dbm | -49.7427 dBm | -49.7424 dBm |
| vce_max_v | 1.1157 V | 1.1157 V |
| supply_mw | 66.7123 mW | 66.7123 mW |
