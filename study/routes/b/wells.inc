* Route B capacitor figures

* Print the capacitor pairs and each well's offset
* Every terminal but the gate sits on the well, so one pair per capacitor
* covers it. The offset is the last window's mean less the operating point.
.control
let wells_value = vecmax(abs(v(xdut.gate_n) - v(well_n)))
echo "cap_n_pair_v = $&wells_value"
let wells_value = vecmax(abs(v(xdut.gate_p) - v(well_p)))
echo "cap_p_pair_v = $&wells_value"
foreach wells_name well_n well_p bias_n bias_p
  let wells_op = {$meas_opplot}.v($wells_name)
  let meas_wave = v($wells_name)
  let wells_value = 1000*($meas_mean_w2 - wells_op)
  echo "{$wells_name}_offset_mv = $&wells_value"
  echo "{$wells_name}_op_v = $&wells_op"
end
.endc
