* ----------------------------------------------------------------------------
* lo_split.sp    tapped LO termination and RC-CR quadrature split
* ----------------------------------------------------------------------------
.subckt lo_split VEE VEELO LO LOI LOQ

* Tapped 50 ohm termination
* 39 + 11 ohm as in lo_buffer; the split's 50 ohm across the tap brings the
* port to 48 ohm
* 10u wide: 6.9 mA peak at 0 dBm and ff_hot is 0.7 mA/um, 0.8 of the
* 0.88 mA/um that balun.sp takes for the rsil contact bars
xrt1  LO   LOT   VEE rsil w=10e-6 l=54.48e-6
xrt2  LOT  VEELO VEE rsil w=10e-6 l=14.44e-6

* I arm, R then C: lags
* R = 50 ohm and C = 1.768 pF cross at 1.8 GHz. Equal loads on LOI and LOQ
* leave the outputs 90 degrees apart and equal at that crossing, so the
* paths' input capacitance does not enter C
* 24u by 4.35u: at 6u by 0.89u the two resistors' mismatch took a fifth of
* the image power over 20 samples (design note on the pair's mismatch)
xri   LOT  LOI   VEE rppd w=24e-6 l=4.348e-6
xci   LOI  VEELO cap_cmim w=34.28e-6 l=34.28e-6

* Q arm, C then R: leads
xcq   LOT  LOQ   cap_cmim w=34.28e-6 l=34.28e-6
xrq   LOQ  VEELO VEE rppd w=24e-6 l=4.348e-6
.ends lo_split
