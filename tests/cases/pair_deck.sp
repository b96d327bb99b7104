* pair deck with two instances and a bench unit
* ----------------------------------------------------------------------------
* pair_deck.sp    bench deck over the pair cell
* ----------------------------------------------------------------------------
.include cells/pair.sp
vcc vcc 0 2.5
vin in  0 0.9
xdut vcc 0 in out  pair
xdup vcc 0 in out2 pair
xref vcc in gnd 0 npn13G2 Nx=1
.control
xnot a b c d npn13G2
.endc
.end
xafter a b c d npn13G2
