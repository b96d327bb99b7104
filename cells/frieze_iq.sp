* ----------------------------------------------------------------------------
* frieze_iq.sp    quadrature pair sharing one balun
* ----------------------------------------------------------------------------
.subckt frieze_iq VCC VEE VEELO EN IREF IFIP IFIM IFQP IFQM LO RF
xpair VCC VEE VEELO EN IREF IREF IFIP IFIM IFQP IFQM LO RF iq_pair
.ends frieze_iq
