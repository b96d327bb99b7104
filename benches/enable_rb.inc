* ----------------------------------------------------------------------------
* enable_rb.inc    base resistance of every unit, EN low and open
* ----------------------------------------------------------------------------
* Parts xlow and xopen; base_triples comes from the deck's generated probe
* include
.control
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
