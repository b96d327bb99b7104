frieze_upmix enable pin: idle current, bias settling and off-state Vce
* ----------------------------------------------------------------------------
* enable.sp    EN low, EN open and EN rising with a 1 ns edge
* ----------------------------------------------------------------------------
.include $ROOT/cells/frieze_upmix.sp
.include $ROOT/benches/enable_probes.inc

* One part on the board
* The IF pins sit at VB, so their 1 nF coupling capacitors charge after EN
* rises and set the slowest part of the settling
.subckt board RAIL REFRAIL DRIVE
* The pin node is inner, so probes reach the EN follower bases by name
vpin  DRIVE en   0
lpkg  RAIL vcc  1n
lvee  vee  0    0.1n
lvlo  veelo 0   0.1n
iref  REFRAIL iref 200u
rifp  sifp 0    50
cifp  sifp ifp  1n
rifm  sifm 0    50
cifm  sifm ifm  1n
rlo   lo   0    50
rrf   rf   0    50
xdut  vcc vee veelo en iref ifp ifm lo rf frieze_upmix
.ends board

* Supply rails, one source a part
* Each part has its own rail source so its VCC pin current reads alone, and
* the reference currents come from a rail of their own
vsupl raill 0   {vdd}
vsupo railo 0   {vdd}
vsupr railr 0   {vdd}
vsups rails 0   {vdd}
vsupi raili 0   {vdd}

* EN low, EN open, EN rising at 50 ns
* EN rises from both ends of the driver's range, 20 ohm and stiff
rendl enl   0    20
rendr endr  enr  20
vendr endr  0    pulse(0 {vdd} 50n 1n 1n 10u 20u)
vends ens   0    pulse(0 {vdd} 50n 1n 1n 10u 20u)

xlow  raill raili enl board
xopen railo raili eno board
xrise railr raili enr board
xstiff rails raili ens board

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
tran 100p 1500n 0 1n
wrdata enable.txt i(vsupl) i(vsupo) i(vsupr) v(xrise.xdut.vb) v(xrise.xdut.vlo) v(xrise.xdut.vce) v(xrise.xdut.vlob) v(xrise.xdut.vef)
wrdata enable_stiff.txt i(vsups) i(vends) v(xstiff.xdut.vb) v(xstiff.xdut.vlo) v(xstiff.xdut.vce) v(xstiff.xdut.vlob) v(xstiff.xdut.vef)

* Largest Vce of every unit: EN low and open over the run, EN rising after
* 50 ns from either driver, and the time it spends above 1.5 V after EN rises
let rising = time ge 50e-9
let low_max = 0
let open_max = 0
let rise_max = 0
set low_unit = none
set open_unit = none
set rise_unit = none
let role = 0
foreach item $vce_triples
  if role = 0
    set unit = $item
  end
  if role = 1
    set collector = $item
  end
  if role = 2
    let vce = vecmax(v(xlow.$collector) - v(xlow.$item))
    echo "vce_low_$unit = $&vce"
    if vce > low_max
      let low_max = vce
      set low_unit = $unit
    end
    let vce = vecmax(v(xopen.$collector) - v(xopen.$item))
    echo "vce_open_$unit = $&vce"
    if vce > open_max
      let open_max = vce
      set open_unit = $unit
    end
    let trace = v(xrise.$collector) - v(xrise.$item)
    let stiff = v(xstiff.$collector) - v(xstiff.$item)
    let vce = vecmax(trace * rising - 10 * (1 - rising))
    let vces = vecmax(stiff * rising - 10 * (1 - rising))
    let vce = max(vce, vces)
    echo "vce_rise_$unit = $&vce"
    if vce > rise_max
      let rise_max = vce
      set rise_unit = $unit
    end
    let over = integ((trace gt 1.5) * rising) * 1e9
    let overs = integ((stiff gt 1.5) * rising) * 1e9
    let last = length(over) - 1
    let above = max(over[last], overs[last])
    echo "above_1v5_ns_$unit = $&above"
    let role = -1
  end
  let role = role + 1
end
echo "vce_low_max_v = $&low_max"
echo "vce_open_max_v = $&open_max"
echo "vce_rise_max_v = $&rise_max"
echo "largest Vce with EN low in $low_unit, with EN open in $open_unit, after EN rises in $rise_unit"

* Base resistance to AC ground of every unit, EN low and open, solved once
* a base net: the first unit of each net carries a 1
op
let role = 0
foreach item $base_triples
  if role = 0
    set unit = $item
  end
  if role = 1
    set base = $item
  end
  if role = 2
    if $item > 0
      tf v(xlow.$base) vsupl
      let resistance = "output_impedance_at_V(xlow.$base)"
      set rb_low = $&resistance
      tf v(xopen.$base) vsupo
      let resistance = "output_impedance_at_V(xopen.$base)"
      set rb_open = $&resistance
    end
    echo "rb_low_$unit = $rb_low"
    echo "rb_open_$unit = $rb_open"
    let role = -1
  end
  let role = role + 1
end
.endc
.end
