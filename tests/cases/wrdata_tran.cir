wrdata reader case, resistive divider
* v(b) is half of v(a) and i(v1) is -v(a)/100 at every time point

v1 a 0 sin(0 1 1g)
r1 a b 50
r2 b 0 50

.control
set num_threads=1
tran 50p 1n
set wr_singlescale
set wr_vecnames
wrdata wrdata_tran.txt v(a) v(b) i(v1)
.endc

.end
