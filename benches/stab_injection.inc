* ----------------------------------------------------------------------------
* stab_injection.inc    closed-loop step and open-loop injection parts
* ----------------------------------------------------------------------------
* Parts board_open and board_term come from the deck, each a part with its
* helper base XH as a port

* ============================================================================
* Closed loop: AC and a 10 % step added at the IREF pin
* ============================================================================

* ngspice takes the AC value on top of the pulse's DC value
xopen irefo irefo board_open
istpo 0 irefo dc 0 ac 1 pulse(0 20u 20n 1n 1n 1 2)
xterm ireft ireft board_term
istpt 0 ireft dc 0 ac 1 pulse(0 20u 20n 1n 1n 1 2)

* ============================================================================
* Open loop: voltage and current injection at the helper base
* ============================================================================

vpvo  xvo  rvo  dc 0 ac 1
xvopn rvo  xvo  board_open
vpvt  xvt  rvt  dc 0 ac 1
xvtrm rvt  xvt  board_term

vpio  xio  rio  dc 0
iinio 0    xio  dc 0 ac 1
xiopn rio  xio  board_open
vpit  xit  rit  dc 0
iinit 0    xit  dc 0 ac 1
xitrm rit  xit  board_term
