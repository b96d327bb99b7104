* ----------------------------------------------------------------------------
* iq_pair.sp    quadrature pair with the helper base as a port
* ----------------------------------------------------------------------------

* The stab bench opens the beta-helper loop at XH; frieze_iq ties it to IREF
.subckt iq_pair VCC VEE VEELO EN IREF XH IFIP IFIM IFQP IFQM LO RF

xbias VCC VEE EN IREF XH VB VLO VCE VLOB VEF VLQ bias_iq

* LO split and one limiting path a quad
xspl  VEE VEELO LO LOI LOQ lo_split
xpi   VCC VEE VEELO LOI VB VLO VLQ LOPI lo_path
xpq   VCC VEE VEELO LOQ VB VLO VLQ LOPQ lo_path

* Two Gm-and-quad groups on shared outputs
* Each gilbert_core carries its own 220 ohm split loads, so the two in
* parallel are one pair of 110 ohm split loads with the OUTM taps joined.
* The load drop, VLOB and the balun's levels stay as in the single mixer
xgci  VCC VEE IFIP IFIM VB LOPI VLOB OUTP OUTM OUTMT gilbert_core
xgcq  VCC VEE IFQP IFQM VB LOPQ VLOB OUTP OUTM OUTMT gilbert_core

xbal  VCC VEE OUTP OUTMT VEF VCE RF balun

* Supply decoupling
* 40 pF of cmim as in the single mixer, eight instances under MIM.g
xcd1  VCC VEE cap_cmim w=57.7e-6 l=57.7e-6
xcd2  VCC VEE cap_cmim w=57.7e-6 l=57.7e-6
xcd3  VCC VEE cap_cmim w=57.7e-6 l=57.7e-6
xcd4  VCC VEE cap_cmim w=57.7e-6 l=57.7e-6
xcd5  VCC VEE cap_cmim w=57.7e-6 l=57.7e-6
xcd6  VCC VEE cap_cmim w=57.7e-6 l=57.7e-6
xcd7  VCC VEE cap_cmim w=57.7e-6 l=57.7e-6
xcd8  VCC VEE cap_cmim w=57.7e-6 l=57.7e-6
.ends iq_pair
