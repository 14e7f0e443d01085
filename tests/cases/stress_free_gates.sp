* Stress read from free gate nets, two DUTs without a hold
* dut: gate_n-vbat 1.8, gate_p-vss 1.5, mid-vbat 1.4, mid-vss 1.2,
* gate_n-mid 0.6, gate_p-mid 0.5. Gates read as mid would give 1.4.
* ref: gate_p-vss 1.9, gate_p-mid 1.3, gate_n-vbat, mid-vss and mid-vbat 1.2,
* gate_n-mid 0.6. Gates read as mid would give 1.2.
* expect: stress_v = 1.8 +- 0.003
* expect: m2_gate_vbat_v = 1.8 +- 0.003
* expect: m1_gate_vss_v = 1.5 +- 0.003
* expect: m2_mid_vbat_v = 1.4 +- 0.003
* expect: m1_mid_vss_v = 1.2 +- 0.003
* expect: m2_gate_mid_v = 0.6 +- 0.003
* expect: m1_gate_mid_v = 0.5 +- 0.003
* expect: stress_ref_v = 1.9 +- 0.003
* expect: m1_gate_vss_ref_v = 1.9 +- 0.003
* expect: m1_gate_mid_ref_v = 1.3 +- 0.003
* expect: m2_gate_vbat_ref_v = 1.2 +- 0.003
* expect: m2_gate_mid_ref_v = 0.6 +- 0.003
.param pin_dbm=0 vdd=1.2

.subckt low_gate_n port vbat vbias vss
rport port vss 150
vmid mid vss sin(0.5 0.7 915meg)
vgaten gate_n vss sin(0.6 1.2 915meg)
vgatep gate_p vss sin(0.4 1.1 915meg)
.ends low_gate_n

.subckt high_gate_p port vbat vbias vss
rport port vss 150
vmid mid vss sin(0.6 0.6 915meg)
vgaten gate_n vss sin(0.9 0.9 915meg)
vgatep gate_p vss sin(0.3 1.6 915meg)
.ends high_gate_p

.control
set duts = ( dut ref )
set cycles = 300
.endc
.include ../../bench/measure.inc

xdut port_dut vbat_dut bias_dut 0 low_gate_n
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0

xref port_ref vbat_ref bias_ref 0 high_gate_p
xrf_ref port_ref rf_source dbm={pin_dbm}
vcell_ref vbat_ref 0 {vdd}
vbias_ref vbat_ref bias_ref 0
.end
