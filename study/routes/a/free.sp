* Route A with free gates
.param pin_dbm=5 vdd=1.5 cycles=26000
.csparam route_cycles={cycles}

* Control law
* The worst pair sets a peak that attacks in a tenth of a cycle and releases
* over 1,000 cycles. From onset to onset + span/2 the peak moves both varactor
* biases from idle to end, and over the upper half of the span it opens the
* rf shunt. Both controls are ideal.
.param onset=1.86 span=0.08 attack_cycles=0.1 release_cycles=1000
.param n_idle=-1.25 n_end=-0.1 p_idle=1.0 p_end=0.1 shunt_siemens=0.01
.param attack_seconds={attack_cycles/915e6} release_seconds={release_cycles/915e6}
.param n_move={n_end-n_idle} p_move={p_end-p_idle}

* Kit models and blocks, for a run by hand
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../spice/coil.spice
.include ../../../build/lmatch.spice
.include ../../../build/rectifier_core.spice
.include ../../../build/routes/a/rectifier_core_a.spice
.include ../../../spice/harvester.spice

* Harvester on the patched core
.subckt harvester_a port vbat vbias vss ctl_n ctl_p
xmatch port rf vss lmatch
xl2 rf grf coil l=23n
cpadrf rf vss 0.2p
cpadgrf grf vss 0.2p
xcore rf grf gate_p gate_n mid vbat vbias vss ctl_n ctl_p rectifier_core_a
xwells mid vbat vss core_wells
.ends harvester_a

* Ideal control from the six terminal pairs
* The shunt sits behind the same 100 x 100 um MIM block as the limiter study.
* Its idle conductance is zero, so a 10 Mohm bleed gives the block's inner
* node a DC level for the operating point.
.subckt route_a_control gate_n gate_p mid vbat rf ctl_n ctl_p
bpair pair 0 v=max(max(max(abs(v(gate_n,vbat)),abs(v(gate_p))),max(abs(v(gate_n,mid)),abs(v(gate_p,mid)))),max(abs(v(mid)),abs(v(mid,vbat))))
cpeak peak 0 1p
bpeak 0 peak i=1p*(max(v(pair)-v(peak),0)/({attack_seconds})-v(peak)/({release_seconds}))
bdrive drive 0 v=min(max((v(peak)-({onset}))/({span}),0),1)
bctl_n ctl_n 0 v=({n_idle})+({n_move})*min(2*v(drive),1)
bctl_p ctl_p 0 v=({p_idle})+({p_move})*min(2*v(drive),1)
xblock rf between sky130_fd_pr__cap_mim_m3_1 w=100 l=100
rbleed between 0 10meg
bshunt between 0 i=v(between)*({shunt_siemens})*max(2*v(drive)-1,0)
.ends route_a_control

.control
set duts = ( dut )
let route_count = route_cycles
set cycles = "$&route_count"
* Save the control and the pins beside what the measurement saves
* A save list also limits the operating point, so it names every net read
* there too.
save v(meas_witness) v(vbat_dut) v(xrf_dut.level) v(xdut.gate_n) v(xdut.gate_p)
save v(xdut.xcore.tapn) v(xdut.xcore.tapp) v(xdut.rf) v(xdut.grf)
save v(xctl.peak) v(xctl.drive) v(xctl.between) v(ctl_n) v(ctl_p)
save v(xdut.xcore.block_n) v(xdut.xcore.block_p)
.endc
.include ../../../bench/measure.inc

* Harvester, fixture and control
xdut port_dut vbat_dut bias_dut 0 ctl_n ctl_p harvester_a
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0
xctl xdut.gate_n xdut.gate_p xdut.mid vbat_dut xdut.rf ctl_n ctl_p route_a_control

.include ../../../bench/pins.inc

.control

* Print the whole-run figures, settled or not
let route_value = stress_v_dut
echo "free_stress_v = $&route_value"
let route_value = icell_ua_dut
echo "free_icell_ua = $&route_value"
let route_value = pce_pct_dut
echo "free_pce_pct = $&route_value"
echo "free_s11_db = $&meas_s11"
let route_value = drift_pct_dut
echo "free_drift_pct = $&route_value"
foreach route_pair m1_gate_vss m1_gate_mid m1_mid_vss m2_gate_vbat m2_gate_mid m2_mid_vbat
  let route_value = {$route_pair}_v_dut
  echo "free_{$route_pair}_v = $&route_value"
end

* Print the gate means of the last window
let meas_wave = v(xdut.gate_n)
let route_value = $meas_mean_w2
echo "gate_n_mean_v = $&route_value"
let route_value = 1000*(route_value - {$meas_opplot}.v(xdut.gate_n))
echo "gate_n_offset_mv = $&route_value"
let meas_wave = v(xdut.gate_p)
let route_value = $meas_mean_w2
echo "gate_p_mean_v = $&route_value"
let route_value = 1000*(route_value - {$meas_opplot}.v(xdut.gate_p))
echo "gate_p_offset_mv = $&route_value"
foreach route_net ctl_n ctl_p xctl.drive
  let meas_wave = v($route_net)
  let route_value = $meas_mean_w2
  echo "last window $route_net: $&route_value"
end

* Trace the run in twenty parts
* Each part gives its worst pair over the whole part and, over its last
* 100 cycles, the gate offsets, the net charge, the drive and both biases.
let route_icell = 0.5*(i(vcell_dut)[0, meas_points - 2] + i(vcell_dut)[1, meas_points - 1])
let route_gate_n = 0.5*(v(xdut.gate_n)[0, meas_points - 2] + v(xdut.gate_n)[1, meas_points - 1])
let route_gate_p = 0.5*(v(xdut.gate_p)[0, meas_points - 2] + v(xdut.gate_p)[1, meas_points - 1])
let route_drive = 0.5*(v(xctl.drive)[0, meas_points - 2] + v(xctl.drive)[1, meas_points - 1])
let route_ctl_n = 0.5*(v(ctl_n)[0, meas_points - 2] + v(ctl_n)[1, meas_points - 1])
let route_ctl_p = 0.5*(v(ctl_p)[0, meas_points - 2] + v(ctl_p)[1, meas_points - 1])
let route_worst = abs(meas_net_gate_n - meas_net_vbat)
foreach route_pair gate_p-meas_net_vss gate_p-meas_net_mid mid-meas_net_vss gate_n-meas_net_mid mid-meas_net_vbat
  let route_worst = route_worst + (abs(meas_net_$route_pair) - route_worst)*(abs(meas_net_$route_pair) gt route_worst)
end
let route_interval = meas_cycles/20
let route_cycle = route_interval
while route_cycle le meas_cycles
  let route_inside = (time ge (route_cycle - route_interval)*meas_period)*(time le route_cycle*meas_period*(1 + 1e-9))
  let route_stress = vecmax(route_worst*route_inside)
  let route_weight = meas_span*(meas_before ge (route_cycle - 100)*meas_period)*(meas_after le route_cycle*meas_period*(1 + 1e-9))
  let route_total = mean(route_weight)
  let route_charge = 1e6*mean(route_weight*route_icell)/route_total
  let route_offset_n = 1000*(mean(route_weight*route_gate_n)/route_total - {$meas_opplot}.v(xdut.gate_n))
  let route_offset_p = 1000*(mean(route_weight*route_gate_p)/route_total - {$meas_opplot}.v(xdut.gate_p))
  let route_level = mean(route_weight*route_drive)/route_total
  let route_bias_n = mean(route_weight*route_ctl_n)/route_total
  let route_bias_p = mean(route_weight*route_ctl_p)/route_total
  echo "trace at cycle $&route_cycle: stress $&route_stress V, charge $&route_charge uA, gate_n $&route_offset_n mV, gate_p $&route_offset_p mV, drive $&route_level, ctl_n $&route_bias_n V, ctl_p $&route_bias_p V"
  let route_cycle = route_cycle + route_interval
end
.endc
.end
