* ----------------------------------------------------------------------------
* gilbert_core.sp    degenerated Gm pair, switching quad, split loads
* ----------------------------------------------------------------------------
.subckt gilbert_core VCC VEE IFP IFM VB LOP VLOB OUTP OUTM OUTMT

* IF termination to the bias line
* 50 ohm each side: 100 ohm differential match; rppd, 10u wide for 0.3 mA of IF peak
xrtp  IFP VB VEE rppd w=10e-6 l=1.65e-6
xrtm  IFM VB VEE rppd w=10e-6 l=1.65e-6

* Gm pair, twelve units a side
* 0.235 mA a unit from VB: fT 160 GHz at 27 C (npn13g2_ft.csv)
* Twelve units halve the variance of the side current that the quad turns
* into LO at the RF port, the largest share under mismatch
* 560 ohm a unit (0.13 V): G = 1/(560/12 + 28.5/12 + Vt/2.8mA) = 17 mS a side.
* The drop is 0.06 V under the first cut to give the quad and Gm headroom at
* 2.375 V; the gain it adds pays for the smaller load
* 2u x 4.05u rppd: area for a 1 % sheet mismatch, far below the HBT's 10 %
xgp1   CP  IFP EGP1 VEE npn13G2 Nx=1
xgp2   CP  IFP EGP2 VEE npn13G2 Nx=1
xgp3   CP  IFP EGP3 VEE npn13G2 Nx=1
xgp4   CP  IFP EGP4 VEE npn13G2 Nx=1
xgp5   CP  IFP EGP5 VEE npn13G2 Nx=1
xgp6   CP  IFP EGP6 VEE npn13G2 Nx=1
xgp7   CP  IFP EGP7 VEE npn13G2 Nx=1
xgp8   CP  IFP EGP8 VEE npn13G2 Nx=1
xgp9   CP  IFP EGP9 VEE npn13G2 Nx=1
xgp10  CP  IFP EGP10 VEE npn13G2 Nx=1
xgp11  CP  IFP EGP11 VEE npn13G2 Nx=1
xgp12  CP  IFP EGP12 VEE npn13G2 Nx=1
xgm1   CM  IFM EGM1 VEE npn13G2 Nx=1
xgm2   CM  IFM EGM2 VEE npn13G2 Nx=1
xgm3   CM  IFM EGM3 VEE npn13G2 Nx=1
xgm4   CM  IFM EGM4 VEE npn13G2 Nx=1
xgm5   CM  IFM EGM5 VEE npn13G2 Nx=1
xgm6   CM  IFM EGM6 VEE npn13G2 Nx=1
xgm7   CM  IFM EGM7 VEE npn13G2 Nx=1
xgm8   CM  IFM EGM8 VEE npn13G2 Nx=1
xgm9   CM  IFM EGM9 VEE npn13G2 Nx=1
xgm10  CM  IFM EGM10 VEE npn13G2 Nx=1
xgm11  CM  IFM EGM11 VEE npn13G2 Nx=1
xgm12  CM  IFM EGM12 VEE npn13G2 Nx=1
xrgp1  EGP1 VEE VEE rppd w=2e-6 l=4.05e-6
xrgp2  EGP2 VEE VEE rppd w=2e-6 l=4.05e-6
xrgp3  EGP3 VEE VEE rppd w=2e-6 l=4.05e-6
xrgp4  EGP4 VEE VEE rppd w=2e-6 l=4.05e-6
xrgp5  EGP5 VEE VEE rppd w=2e-6 l=4.05e-6
xrgp6  EGP6 VEE VEE rppd w=2e-6 l=4.05e-6
xrgp7  EGP7 VEE VEE rppd w=2e-6 l=4.05e-6
xrgp8  EGP8 VEE VEE rppd w=2e-6 l=4.05e-6
xrgp9  EGP9 VEE VEE rppd w=2e-6 l=4.05e-6
xrgp10 EGP10 VEE VEE rppd w=2e-6 l=4.05e-6
xrgp11 EGP11 VEE VEE rppd w=2e-6 l=4.05e-6
xrgp12 EGP12 VEE VEE rppd w=2e-6 l=4.05e-6
xrgm1  EGM1 VEE VEE rppd w=2e-6 l=4.05e-6
xrgm2  EGM2 VEE VEE rppd w=2e-6 l=4.05e-6
xrgm3  EGM3 VEE VEE rppd w=2e-6 l=4.05e-6
xrgm4  EGM4 VEE VEE rppd w=2e-6 l=4.05e-6
xrgm5  EGM5 VEE VEE rppd w=2e-6 l=4.05e-6
xrgm6  EGM6 VEE VEE rppd w=2e-6 l=4.05e-6
xrgm7  EGM7 VEE VEE rppd w=2e-6 l=4.05e-6
xrgm8  EGM8 VEE VEE rppd w=2e-6 l=4.05e-6
xrgm9  EGM9 VEE VEE rppd w=2e-6 l=4.05e-6
xrgm10 EGM10 VEE VEE rppd w=2e-6 l=4.05e-6
xrgm11 EGM11 VEE VEE rppd w=2e-6 l=4.05e-6
xrgm12 EGM12 VEE VEE rppd w=2e-6 l=4.05e-6

* Switching quad, six units a device
* 0.47 mA a unit at the 2.8 mA side current. With -4 dBm of output at slow
* models and 85 C a side peaks near 5.1 mA, 0.85 mA a unit. Three units
* took 1.7 mA a unit there, near the fT peak at their low Vce
* (npn13g2_ft.csv), and the on device's Vbe rise pulled CP or CM down,
* which put 1.54 V across the off device on OUTM
xq1a  OUTP LOP CP VEE npn13G2 Nx=1
xq1b  OUTP LOP CP VEE npn13G2 Nx=1
xq1c  OUTP LOP CP VEE npn13G2 Nx=1
xq1d  OUTP LOP CP VEE npn13G2 Nx=1
xq1e  OUTP LOP CP VEE npn13G2 Nx=1
xq1f  OUTP LOP CP VEE npn13G2 Nx=1
xq2a  OUTM LOM CP VEE npn13G2 Nx=1
xq2b  OUTM LOM CP VEE npn13G2 Nx=1
xq2c  OUTM LOM CP VEE npn13G2 Nx=1
xq2d  OUTM LOM CP VEE npn13G2 Nx=1
xq2e  OUTM LOM CP VEE npn13G2 Nx=1
xq2f  OUTM LOM CP VEE npn13G2 Nx=1
xq3a  OUTP LOM CM VEE npn13G2 Nx=1
xq3b  OUTP LOM CM VEE npn13G2 Nx=1
xq3c  OUTP LOM CM VEE npn13G2 Nx=1
xq3d  OUTP LOM CM VEE npn13G2 Nx=1
xq3e  OUTP LOM CM VEE npn13G2 Nx=1
xq3f  OUTP LOM CM VEE npn13G2 Nx=1
xq4a  OUTM LOP CM VEE npn13G2 Nx=1
xq4b  OUTM LOP CM VEE npn13G2 Nx=1
xq4c  OUTM LOP CM VEE npn13G2 Nx=1
xq4d  OUTM LOP CM VEE npn13G2 Nx=1
xq4e  OUTM LOP CM VEE npn13G2 Nx=1
xq4f  OUTM LOP CM VEE npn13G2 Nx=1

* Loads, two equal halves each
* RL = 220 ohm: DL = 0.66 V at 3 mA; OUTP halves only load alike
* OUTMT is the midpoint that feeds the balun CE at half swing
xrlp1 VCC   OUTPT VEE rppd w=4e-6 l=1.425e-6
xrlp2 OUTPT OUTP  VEE rppd w=4e-6 l=1.425e-6
xrlm1 VCC   OUTMT VEE rppd w=4e-6 l=1.425e-6
xrlm2 OUTMT OUTM  VEE rppd w=4e-6 l=1.425e-6

* Quad base bias
* Both sides sit at VLOB, a replica of the load drop, through equal
* resistors, so the quad keeps about one Vbe of Vce at every corner and
* the LO buffer is AC-coupled; 2 kohm against 180 ohm of buffer load
xrba  VLOB  LOP  VEE rppd w=1e-6 l=7.47e-6
xrbb  VLOB  LOM  VEE rppd w=1e-6 l=7.47e-6

* Quad side B AC ground
* 10 pF: 9 ohm at 1.8 GHz at the LOM bases
xclm1 LOM VEE cap_cmim w=57.7e-6 l=57.7e-6
xclm2 LOM VEE cap_cmim w=57.7e-6 l=57.7e-6
.ends gilbert_core
