* Pin levels of known sines
* rf 0.1 + 0.9 sin, grf -0.2 + 1.5 sin, mid 0.3 - 0.5 sin, gate_n 0.9 + 0.6 sin,
* gate_p 0.2 + 0.3 sin; taps at 0.75 and 0.25 of the 1.2 V cell.
* expect: rf_min_v = -0.8 +- 0.003
* expect: rf_max_v = 1.0 +- 0.003
* expect: rf_half_v = 0.9 +- 0.003
* expect: grf_min_v = -1.7 +- 0.003
* expect: grf_max_v = 1.3 +- 0.003
* expect: mid_min_v = -0.2 +- 0.003
* expect: mid_max_v = 0.8 +- 0.003
* expect: mid_half_v = 0.5 +- 0.003
* expect: gate_n_max_v = 1.5 +- 0.003
* expect: gate_p_half_v = 0.3 +- 0.003
* expect: tapn_op_v = 0.9 +- 0.001
* expect: tapp_op_v = 0.3 +- 0.001
.param pin_dbm=0 vdd=1.2

.subckt taps vbias vss
rupper vbias tapn 250k
rmiddle tapn tapp 500k
rlower tapp vss 250k
.ends taps

.subckt load port vbat vbias vss
rport port vss 150
vrf rf vss sin(0.1 0.9 915meg)
vgrf grf vss sin(-0.2 1.5 915meg)
vmid mid vss sin(0.3 -0.5 915meg)
vgaten gate_n vss sin(0.9 0.6 915meg)
vgatep gate_p vss sin(0.2 0.3 915meg)
xcore vbias vss taps
.ends load

.control
set duts = ( dut )
set cycles = 250
save v(meas_witness) v(vbat_dut) v(xrf_dut.level) v(xdut.gate_n) v(xdut.gate_p)
save v(xdut.xcore.tapn) v(xdut.xcore.tapp) v(xdut.rf) v(xdut.grf)
.endc
.include ../../bench/measure.inc

xdut port_dut vbat_dut bias_dut 0 load
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0

.include ../../bench/pins.inc
.end
