* Harvester efficiency, free gates over a long run
.param pin_dbm=0 vdd=1.2 cycles=50000
.csparam reference_cycles={cycles}

* Kit models and blocks, for a run by hand (ngspice expands $PDK_ROOT)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/coil.spice
.include ../build/lmatch.spice
.include ../build/rectifier_core.spice
.include ../spice/harvester.spice

.control
set duts = ( dut )
set gates = ( dut.gate_n dut.gate_p )
let reference_count = reference_cycles
set cycles = "$&reference_count"
.endc
.include measure.inc

* Harvester and fixture, no gate hold
xdut port_dut vbat_dut bias_dut 0 harvester
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0

.control

* Print the figures even where the gate test fails
* The drift test still applies to them. Stress covers the whole run.
let reference_value = pce_pct_dut
echo "free_gate_pce_pct = $&reference_value"
let reference_value = icell_ua_dut
echo "free_gate_icell_ua = $&reference_value"
let reference_value = stress_v_dut
echo "free_gate_stress_v = $&reference_value"
let reference_value = drift_pct_dut
echo "free_gate_drift_pct = $&reference_value"
foreach reference_pair m1_gate_vss m1_gate_mid m1_mid_vss m2_gate_vbat m2_gate_mid m2_mid_vbat
  let reference_value = {$reference_pair}_v_dut
  echo "free_gate_{$reference_pair}_v = $&reference_value"
end

* Trace the settling at every twentieth of the run
* Each line gives the 100-cycle means that end at that cycle, so the last one
* repeats the measuring window. Its lines carry no "=", so they are no figures.
let trace_span = meas_after - meas_before
let trace_icell = 0.5*(i(vcell_dut)[0, meas_points - 2] + i(vcell_dut)[1, meas_points - 1])
let trace_gate_n = 0.5*(v(xdut.gate_n)[0, meas_points - 2] + v(xdut.gate_n)[1, meas_points - 1])
let trace_gate_p = 0.5*(v(xdut.gate_p)[0, meas_points - 2] + v(xdut.gate_p)[1, meas_points - 1])
let trace_interval = meas_cycles/20
let trace_cycle = trace_interval
while trace_cycle le meas_cycles
  let trace_weight = trace_span*(meas_before ge (trace_cycle - 100)*meas_period)*(meas_after le trace_cycle*meas_period*(1 + 1e-9))
  let trace_total = mean(trace_weight)
  let trace_pce = 100*meas_vdd*mean(trace_weight*trace_icell)/trace_total/meas_pavail
  let trace_offset_n = 1000*(mean(trace_weight*trace_gate_n)/trace_total - meas_gop_dutgate_n)
  let trace_offset_p = 1000*(mean(trace_weight*trace_gate_p)/trace_total - meas_gop_dutgate_p)
  echo "settling at cycle $&trace_cycle: pce $&trace_pce %, gate_n $&trace_offset_n mV, gate_p $&trace_offset_p mV"
  let trace_cycle = trace_cycle + trace_interval
end
.endc
.end
