* ----------------------------------------------------------------------------
* path_nodeset.inc    start of the LO paths' bias bases
* ----------------------------------------------------------------------------
* At 85 C the pair's operating point fails the direct Newton iteration from
* a zero start, with or without self-heating, and only gmin stepping reaches
* it, through the thermal NaN. Starting each path's pre-gain base near VLO
* and its tail base near VB lets it converge directly at every corner (design
* note on the operating-point NaN)
.nodeset v(xdut.xpair.xpi.gb)=1.7 v(xdut.xpair.xpi.tb)=0.9
.nodeset v(xdut.xpair.xpq.gb)=1.7 v(xdut.xpair.xpq.tb)=0.9
