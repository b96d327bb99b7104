* ----------------------------------------------------------------------------
* lo_path.sp    linear pre-gain and limiting pair to one quad
* ----------------------------------------------------------------------------
.subckt lo_path VCC VEE VEELO IN VB VLO VLQ OUT

* ============================================================================
* Local feeds
* ============================================================================

* Pre-gain feed, returned to VEELO
* The split's outputs and the pre-gain ride on VEELO, which carries the LO
* port's return, so this feed must follow VEELO: 50 ohm against 20 pF keeps
* a tenth of the VEELO bounce on the collector load
* 4u wide for 3.1 mA at ff_hot with a stiff EN driver
xrfg  VCC   VCCG  VEE rppd w=4e-6 l=0.5e-6
xcfg1 VCCG  VEELO cap_cmim w=57.7e-6 l=57.7e-6
xcfg2 VCCG  VEELO cap_cmim w=57.7e-6 l=57.7e-6
xcfg3 VCCG  VEELO cap_cmim w=57.7e-6 l=57.7e-6
xcfg4 VCCG  VEELO cap_cmim w=57.7e-6 l=57.7e-6

* Pair feed, returned to VEE
* The quad's LOM side sits on VEE. With this feed on VEELO, the bounce
* reached both LOP nodes alike and put 0.2 dB between I and Q
* 20 ohm and 10 pF; 10u wide for 1.9 mA
xrfp  VCC   VCCP  VEE rppd w=10e-6 l=0.5e-6
xcfp1 VCCP  VEE   cap_cmim w=57.7e-6 l=57.7e-6
xcfp2 VCCP  VEE   cap_cmim w=57.7e-6 l=57.7e-6

* ============================================================================
* Pre-gain
* ============================================================================

* Coupling and base bias
* 2 pF (44 ohm at 1.8 GHz) against about 3 kohm of base
* 3.4 kohm from VLO: with the 340 ohm emitter network the stage runs at
* 2.35 mA at tt
xcin  IN    GB    cap_cmim w=36.5e-6 l=36.5e-6
xrgb  VLO   GB    VEE rppd w=1e-6 l=12.885e-6

* CE stage, four units at 0.6 mA
* Two units took a third of the image power over 20 mismatch samples; four
* average their area spread (design note on the pair's mismatch)
xqg1  GC    GB    GE    VEE npn13G2 Nx=1
xqg2  GC    GB    GE    VEE npn13G2 Nx=1
xqg3  GC    GB    GE    VEE npn13G2 Nx=1
xqg4  GC    GB    GE    VEE npn13G2 Nx=1

* Emitter network
* 8 ohm unbypassed, re of 11 ohm and the 20 pF bypass (4.4 ohm) give 17 dB
* into the loaded pair node; 15 dB left the pair short of limiting at -6 dBm
* and ff_hot. 40 mV of input swings 1.9 mA peak on 2.35 mA
* rsil 8u wide for 4.8 mA peak at ff_hot, 0.7 of the contact limit;
* rppd 4u wide for 3.1 mA at ff_hot with a stiff EN driver, the AC being
* bypassed; 3u wide it ran at 0.87 of the limit
xrge  GE    GE2   VEE rsil w=8e-6 l=7.868e-6
xrgs  GE2   VEELO VEE rppd w=4e-6 l=4.845e-6
xcge1 GE2   VEELO cap_cmim w=57.7e-6 l=57.7e-6
xcge2 GE2   VEELO cap_cmim w=57.7e-6 l=57.7e-6
xcge3 GE2   VEELO cap_cmim w=57.7e-6 l=57.7e-6
xcge4 GE2   VEELO cap_cmim w=57.7e-6 l=57.7e-6

* Collector load
* 320 ohm: 0.75 V of drop leaves the CE about 0.85 V of Vce and room for
* 0.4 V of peak at 0 dBm; 5u wide for 4 mA peak at ff_hot
xrgc  VCCG  GC    VEE rppd w=5e-6 l=5.892e-6

* ============================================================================
* Limiting pair
* ============================================================================

* Coupling and base bias
* 2 pF into PA; QB's base is the local AC ground, 5 pF (18 ohm), fed from
* VLQ. PA's 2 kohm hangs from PB, not from VLQ, so no path's LO reaches
* the shared line
xcpa  GC    PA    cap_cmim w=36.5e-6 l=36.5e-6
xrpb  VLQ   PB    VEE rppd w=1e-6 l=7.468e-6
xrpa  PB    PA    VEE rppd w=1e-6 l=7.468e-6
xcpb  PB    VEELO cap_cmim w=57.7e-6 l=57.7e-6

* Pair, two units a side at 0.94 mA when switched
* QA's collector goes straight to the feed: no swing, no Miller change
* with drive, and the two sides still sum to the tail
xqa1  VCCP  PA    PE    VEE npn13G2 Nx=1
xqa2  VCCP  PA    PE    VEE npn13G2 Nx=1
xqb1  PC    PB    PE    VEE npn13G2 Nx=1
xqb2  PC    PB    PE    VEE npn13G2 Nx=1

* Output load
* 270 ohm: 0.637 x 1.88 mA x 270 ohm is 0.32 V of fundamental, 0.2 V to
* 0.29 V at LOP after the node's capacitance; 3u wide for 1.9 mA
xrl   VCCP  PC    VEE rppd w=3e-6 l=2.852e-6

* Tail, eight Gm-unit replicas of VB
* 560 ohm a unit as in gilbert_core: 0.235 mA each at every corner, so the
* swing is IREF times a resistor ratio
* VB carries LO from the quads' Gm collectors; 1 kohm and 5 pF (18 ohm)
* keep it off the tail, for 3 mV of base drop
* 150 ohm over the tail drops 0.28 V, which keeps the tail under 1.5 V of
* Vce when PE rides up with the drive at ff_hot; 3u wide for 1.9 mA
xrtb  VB    TB    VEE rppd w=1e-6 l=3.598e-6
xctb  TB    VEE   cap_cmim w=57.7e-6 l=57.7e-6
xrtc  PE    TC    VEE rppd w=3e-6 l=1.464e-6
xqt1  TC    TB    TE1   VEE npn13G2 Nx=1
xqt2  TC    TB    TE2   VEE npn13G2 Nx=1
xqt3  TC    TB    TE3   VEE npn13G2 Nx=1
xqt4  TC    TB    TE4   VEE npn13G2 Nx=1
xqt5  TC    TB    TE5   VEE npn13G2 Nx=1
xqt6  TC    TB    TE6   VEE npn13G2 Nx=1
xqt7  TC    TB    TE7   VEE npn13G2 Nx=1
xqt8  TC    TB    TE8   VEE npn13G2 Nx=1
xrt1  TE1   VEE   VEE rppd w=2e-6 l=4.05e-6
xrt2  TE2   VEE   VEE rppd w=2e-6 l=4.05e-6
xrt3  TE3   VEE   VEE rppd w=2e-6 l=4.05e-6
xrt4  TE4   VEE   VEE rppd w=2e-6 l=4.05e-6
xrt5  TE5   VEE   VEE rppd w=2e-6 l=4.05e-6
xrt6  TE6   VEE   VEE rppd w=2e-6 l=4.05e-6
xrt7  TE7   VEE   VEE rppd w=2e-6 l=4.05e-6
xrt8  TE8   VEE   VEE rppd w=2e-6 l=4.05e-6

* Output coupling
* 2 pF: 44 ohm at 1.8 GHz against the quad's 2 kohm base bias
xcout PC    OUT   cap_cmim w=36.5e-6 l=36.5e-6
.ends lo_path
