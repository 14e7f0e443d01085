* Gate current measurement

* Use the solver settings of measure.inc
* The deck drives each gate from a source named vgate_p or vgate_n.
.csparam gate_f0={f0}
.options method=gear reltol=1e-5
.options noinit

* Integrate each gate current, 1 V per pC
* The peak gate current is near 3 mA, so averaging the sampled current reads
* tens of nA of quadrature error. The simulator's own integral does not.
* The integrators start at the transient, because a DC gate current at the
* operating point would charge them to I times 1e15 ohm there and leave no
* resolution for the mean.
bcharge_p 0 charge_p i=(time > 0 ? -i(vgate_p) : 0)
ccharge_p charge_p 0 1p
rcharge_p charge_p 0 1e15
bcharge_n 0 charge_n i=(time > 0 ? -i(vgate_n) : 0)
ccharge_n charge_n 0 1p
rcharge_n charge_n 0 1e15

.control
let period = 1/gate_f0
let stop = 201*period
let open = 100*period
let close = 200*period

* Read the DC gate current at the mean levels
op
set operating = $curplot
setplot const
let current = -1e9*{$operating}.i(vgate_p)
echo "gate_p_dc_na = $&current"
let current = -1e9*{$operating}.i(vgate_n)
echo "gate_n_dc_na = $&current"

* Average each gate current over cycles 100 to 200
* Each run uses the step as measure.inc does, then the last one repeats T/100
* with reltol ten times tighter. The window edges are found in vectors,
* because $& passes a time with six digits only.
foreach case 100 400 100tight
  setplot const
  let division = 100
  strcmp fine $case 400
  if $fine eq 0
    let division = 400
  end
  strcmp tight $case 100tight
  if $tight eq 0
    option reltol=1e-6
  end
  echo "running 201 cycles at T/$&division, case $case"
  let step = period/division
  tran $&step $&stop 0 $&step
  let points = length(time)
  let before = time[0, points - 2]
  let after = time[1, points - 1]
  foreach gate p n
    let charge = v(charge_$gate)
    let slope = (charge[1, points - 1] - charge[0, points - 2])/(after - before)
    let pick = (before le open)*(after gt open)
    let charge_open = mean(pick*(charge[0, points - 2] + slope*(open - before)))*(points - 1)
    let pick = (before lt close)*(after ge close)
    let charge_close = mean(pick*(charge[0, points - 2] + slope*(close - before)))*(points - 1)
    let current = 1e9*1e-12*(charge_close - charge_open)/(close - open)
    echo "gate_{$gate}_t{$case}_na = $&current"
  end
  destroy $curplot
end
.endc
