* Stress set by gate_n swinging above mid
* Peaks: gate_n-mid 1.7, mid-vbat 1.4, gate_n-vbat 0.9, gate_p-mid 0.9,
* mid-vss 0.8, gate_p-vss 0.5.
* expect: m2_gate_mid_v = 1.7 +- 0.003
* expect: m2_mid_vbat_v = 1.4 +- 0.003
* expect: m2_gate_vbat_v = 0.9 +- 0.003
* expect: m1_gate_mid_v = 0.9 +- 0.003
* expect: m1_mid_vss_v = 0.8 +- 0.003
* expect: m1_gate_vss_v = 0.5 +- 0.003
* expect: stress_v = 1.7 +- 0.003
* expect: mid_below_vss_v = 0.2 +- 0.003
* expect: mid_above_vbat_v = -0.4 +- 0.003
.param pin_dbm=0 vdd=1.2

.subckt load port vbat vbias vss
rport port vss 150
vmid mid vss sin(0.3 -0.5 915meg)
vgaten gate_n vss sin(0.9 0.6 915meg)
vgatep gate_p vss sin(0.2 0.3 915meg)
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
.end
