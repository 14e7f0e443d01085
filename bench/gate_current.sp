* Rectifier gate current against the time step
.param f0=915e6 vdd=1.2

* Kit models at the fast corner and 70 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 70
.csparam gate_f0={f0}

* Use the solver settings of measure.inc
.options method=gear reltol=1e-5
.options noinit

* Drive mid and each gate as at ff_hot, 0 dBm, 1.2 V
* Mean levels and fundamental amplitudes come from the held pce bench at that
* point. Each gate sees only its own source and device, so the mean source
* current over whole cycles is the device's mean gate current.
vmid mid 0 sin(0.605 0.975 {f0})
vgate_p gate_p 0 sin(0.591 1.294 {f0})
vgate_n gate_n 0 sin(0.609 1.418 {f0})
vcell vbat 0 {vdd}

* Rectifier devices as in rectifier_core
xm1 0 gate_p mid mid sky130_fd_pr__pfet_01v8_lvt L=0.35 W=360 nf=36
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xm2 vbat gate_n mid mid sky130_fd_pr__nfet_01v8_lvt L=0.25 W=60 nf=6
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* Integrate each gate current, 1 V per pC
* The peak gate current is near 3 mA, so averaging the sampled current reads
* tens of nA of quadrature error. The simulator's own integral does not.
fcharge_p 0 charge_p vgate_p -1
ccharge_p charge_p 0 1p
rcharge_p charge_p 0 1e15
fcharge_n 0 charge_n vgate_n -1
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
.end
