* Route 0 control figures
.control

* Print the sensed pair's peak
let limit_peak = vecmax(v(xcontrol.peak))
let limit_last = v(xcontrol.peak)[length(time)-1]
echo "peak_max_v = $&limit_peak"
echo "peak_end_v = $&limit_last"

* Print the shunt's conductance over the last 100 cycles
let limit_window = time ge (meas_stop - 100/meas_f0)
let limit_current = mean(@b.xshunt.bshunt[i]^2*limit_window)
let limit_voltage = mean(v(xshunt.between)^2*limit_window)
let limit_ms = 1e3*sqrt(limit_current/limit_voltage)
echo "shunt_ms = $&limit_ms"

* Print the control every 50 cycles
let limit_block = 50/meas_f0
let limit_start = 0
while limit_start lt meas_stop - limit_block/2
  let limit_in = (time ge limit_start) & (time lt limit_start + limit_block)
  let limit_count = mean(limit_in)
  let limit_smooth = mean(v(smooth)*limit_in)/limit_count
  let limit_cycle = limit_start*meas_f0
  echo "trace cycle $&limit_cycle smooth $&limit_smooth V"
  let limit_start = limit_start + limit_block
end
.endc
