* Pin levels of a run whose cell current drifts
* The cell current ramps, so the measurement finds the run unsettled and the
* last-window swing must not print, while the whole-run extremes still do.
* expect: says not settled
* expect: rf_half_v = nan
* expect: rf_max_v = 1.0 +- 0.003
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
bcharge vbat vss i=1e-3*time*915e6/250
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
