* ----------------------------------------------------------------------------
* start.inc    coupling capacitor starts from an AC run
* ----------------------------------------------------------------------------
.control
ac lin 1 100e6 100e6
let icip = aif * imag(v(bifip) - v(ifip))
let icim = aif * imag(v(bifim) - v(ifim))
let icqp = aif * imag(v(bifqp) - v(ifqp))
let icqm = aif * imag(v(bifqm) - v(ifqm))
alterparam icip = $&icip
alterparam icim = $&icim
alterparam icqp = $&icqp
alterparam icqm = $&icqm
reset
destroy all
.endc
