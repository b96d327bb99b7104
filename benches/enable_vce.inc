* ----------------------------------------------------------------------------
* enable_vce.inc    off-state and turn-on Vce of every unit
* ----------------------------------------------------------------------------
* Included after the deck's own control block, whose transient it reads.
* Parts xlow, xopen, xrise and xstiff; vce_triples comes from the deck's
* generated probe include
.control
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
.endc
