* Gate pushed 3 mV off its operating point from cycle 100
* expect: gate_n_offset_mv = nan
* expect: gate_p_offset_mv = nan
* expect: pce_pct = nan
* expect: says not settled: xdut.gate_n ends
.param pin_dbm=0 vdd=1.2

.subckt load port vbat vbias vss
rport port vss 150
rmid mid vss 1k
rtopn vbias gate_n 1meg
rbottomn gate_n vss 1meg
cgaten gate_n vss 1f
ipush vss gate_n pwl(0 0 {100/915e6} 0 {110/915e6} 6n)
rtopp vbias gate_p 1meg
rbottomp gate_p vss 2meg
cgatep gate_p vss 10f
.ends load

.control
set duts = ( dut )
set gates = ( dut.gate_n dut.gate_p )
set cycles = 600
.endc
.include ../../bench/measure.inc

xdut port_dut vbat_dut bias_dut 0 load
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0
xhold_n xdut.gate_n gate_hold
xhold_p xdut.gate_p gate_hold
.end
