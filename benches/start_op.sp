frieze_upmix operating point for the start nodeset
* ----------------------------------------------------------------------------
* start_op.sp    tran's board at rest, every node written out
* ----------------------------------------------------------------------------
.include $ROOT/cells/frieze_upmix.sp
.include $ROOT/cells/bias.sp
.include $ROOT/cells/lo_buffer.sp

* Supply rail and package
vsup  rail 0    {vdd}
rpkg  rail vpk  0.1
lpkg  vpk  vcc  1n
rend  rail en   20
iref  rail iref 200u
rref  rail iref 1meg

* Package grounds
lvee  vee  0    0.1n
lvlo  veelo 0   0.1n

* IF, LO and RF terminations with their sources at rest
rifp  0    bifp 50
rifm  0    bifm 50
cifp  bifp ifp  1n
cifm  bifm ifm  1n
rlos  0    blo  50
clos  blo  lo   1n
rload rf   0    50

xdut  vcc vee veelo en iref ifp ifm lo rf frieze_upmix

* Only the thermal nodes are held, so the listing never rests on an older
* start nodeset
.include $ROOT/benches/thermal_nodeset.inc

.control
set num_threads=1
option noinit
op
print all > start_op.txt
let start_vb = v(xdut.vb)
print start_vb
.endc
.end
