* ----------------------------------------------------------------------------
* bias_iq.sp    bias bank with the LO pair reference
* ----------------------------------------------------------------------------
.subckt bias_iq VCC VEE EN IREF XH VB VLO VCE VLOB VEF VLQ

xbias VCC VEE EN IREF XH VB VLO VCE VLOB VEF bias

* Second helper on VB
* VB charges four IF coupling capacitors after EN rises, twice the single
* mixer's, and one helper behind its 100 ohm took VLOB to 1.36 us at
* ss_cold. QH2 shares QH's base and emitter, so the loop keeps one follower
* from X to VB; its collector hangs on a follower of its own from EN, so
* its Vce follows QH's with either EN driver
* 100 ohm is the shortest rppd, 2u wide for 1.3 mA at ff_hot
xqf4  VCC  EN   ENF2 VEE npn13G2 Nx=1
xqf5  VCC  EN   ENF2 VEE npn13G2 Nx=1
xrqh2 ENF2 QH2C VEE rppd w=2e-6 l=0.5e-6
xqh2  QH2C XH   VB   VEE npn13G2 Nx=1

* VLQ, the pair base level under VCC
* Built as VEF: a VLO replica sink of 1 mA under 450 ohm. The drop is
* (VLO - Vbe) times a resistor ratio, so it shrinks cold as the pair's Vbe
* grows and the pair's driven side stays under 1.5 V of Vce
* 350 ohm under the level keeps the sink near 0.9 V of Vce
* Drop and emitter 2u wide for 1.2 mA at ff_hot
xrlq  VCC  VLQ  VEE rppd w=2e-6 l=3.202e-6
xrlqd VLQ  SQC  VEE rppd w=2e-6 l=2.43e-6
xqsq  SQC  SQB  SQE  VEE npn13G2 Nx=1
xrsqb VLO  SQB  VEE rppd w=1e-6 l=30.5e-6
xrsqe SQE  VEE  VEE rppd w=2e-6 l=6.235e-6
xcvlq VLQ  VEE  cap_cmim w=36.5e-6 l=36.5e-6

* VLOB decoupling
* Each quad's LOP reaches VLOB through its 2 kohm, and VLOB has no
* capacitor of its own, so the I and Q drives pulled each other by about
* 2.5 degrees. 10 pF (8.8 ohm at 1.8 GHz) holds VLOB at AC ground
xcvb1 VLOB VEE  cap_cmim w=57.7e-6 l=57.7e-6
xcvb2 VLOB VEE  cap_cmim w=57.7e-6 l=57.7e-6
.ends bias_iq
