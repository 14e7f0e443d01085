* Route B pair figures

* Print each gate's excursions about mid
* A figure of the whole run reads from RF turn-on, one marked last reads the
* last 100 cycles only.
.control
let pairs_last = time ge (meas_end - meas_width)
let pairs_n = v(xdut.gate_n) - v(xdut.mid)
let pairs_p = v(xdut.gate_p) - v(xdut.mid)
let pairs_value = vecmin(pairs_n)
echo "gate_n_mid_min_v = $&pairs_value"
let pairs_value = vecmax(pairs_n)
echo "gate_n_mid_max_v = $&pairs_value"
let pairs_value = vecmin(pairs_p)
echo "gate_p_mid_min_v = $&pairs_value"
let pairs_value = vecmax(pairs_p)
echo "gate_p_mid_max_v = $&pairs_value"
let pairs_value = -vecmax(-pairs_n*pairs_last - 100*(1 - pairs_last))
echo "gate_n_mid_last_min_v = $&pairs_value"
let pairs_value = vecmax(pairs_p*pairs_last - 100*(1 - pairs_last))
echo "gate_p_mid_last_max_v = $&pairs_value"
let meas_wave = v(xdut.mid)
let pairs_value = $meas_mean_w2
echo "mid_last_mean_v = $&pairs_value"
.endc
