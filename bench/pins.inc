* Harvester pin levels

* Print the tap levels and each net's extremes and last swing
* The deck saves rf, grf and the taps itself, before the measurement's
* operating point. A net that was not saved prints nan, and so does a swing
* of the last window when the measurement found the run unsettled.
.control
foreach pins_name tapn tapp
  let pins_have = 0
  let pins_have = length({$meas_opplot}.v(xdut.xcore.$pins_name))
  if pins_have eq 1
    let pins_value = {$meas_opplot}.v(xdut.xcore.$pins_name)
    echo "{$pins_name}_op_v = $&pins_value"
  else
    echo "pins void: xdut.xcore.$pins_name has no operating point"
    echo "{$pins_name}_op_v = nan"
  end
end
let pins_points = length(time)
let pins_last = time ge (meas_end - meas_width)
foreach pins_name port rf grf mid gate_n gate_p
  set pins_net = xdut.$pins_name
  strcmp pins_same $pins_name port
  if $pins_same eq 0
    set pins_net = port_dut
  end
  let pins_have = 0
  let pins_have = length(v($pins_net))
  if pins_have eq pins_points
    let pins_low = vecmin(v($pins_net))
    let pins_high = vecmax(v($pins_net))
    let pins_top = vecmax(v($pins_net)*pins_last - 100*(1 - pins_last))
    let pins_bottom = -vecmax(-v($pins_net)*pins_last - 100*(1 - pins_last))
    let pins_half = (pins_top - pins_bottom)/2
    echo "{$pins_name}_min_v = $&pins_low"
    echo "{$pins_name}_max_v = $&pins_high"
    if settled_dut eq 1
      echo "{$pins_name}_half_v = $&pins_half"
    else
      echo "{$pins_name}_half_v = nan"
    end
  else
    echo "pins void: $pins_net was not saved"
    echo "{$pins_name}_min_v = nan"
    echo "{$pins_name}_max_v = nan"
    echo "{$pins_name}_half_v = nan"
  end
end
.endc
