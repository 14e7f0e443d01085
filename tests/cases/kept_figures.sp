* Figures kept for the deck when the gate test fails
* gate_n steps 10 mV at cycle 400, so it ends off its operating point. The
* peaks are as in stress_above_mid with gate_n 10 mV higher: gate_n-mid 1.71.
* expect: pce_pct = nan
* expect: says not settled: xdut.gate_n ends
* expect: kept_icell_ua = 100 +- 0.001
* expect: kept_stress_v = 1.71 +- 0.003
* expect: kept_drift_pct = 0 +- 0.001
* expect: kept_m2_gate_mid_v = 1.71 +- 0.003
* expect: kept_m2_mid_vbat_v = 1.4 +- 0.003
* expect: kept_settled = 0 +- 0
.param pin_dbm=0 vdd=1.2

.subckt load port vbat vbias vss
rport port vss 150
vmid mid vss sin(0.3 -0.5 915meg)
bgaten gate_n vss v=0.9+0.6*sin(2*pi*915e6*time)+0.01*u(time-400/915e6)
vgatep gate_p vss sin(0.2 0.3 915meg)
icharge vss vbat 100u
.ends load

.control
set duts = ( dut )
set gates = ( dut.gate_n dut.gate_p )
set cycles = 550
.endc
.include ../../bench/measure.inc

xdut port_dut vbat_dut bias_dut 0 load
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0

.control
echo "kept_icell_ua = $&icell_ua_dut"
echo "kept_stress_v = $&stress_v_dut"
echo "kept_drift_pct = $&drift_pct_dut"
echo "kept_m2_gate_mid_v = $&m2_gate_mid_v_dut"
echo "kept_m2_mid_vbat_v = $&m2_mid_vbat_v_dut"
echo "kept_settled = $&settled_dut"
.endc
.end
