* Tied DUT that also lists a held gate
* expect: void
* expect: says DUT dut is tied, but its gate dut.gate_n is listed
.param pin_dbm=0 vdd=1.2

.subckt load port vbat vbias vss
rport port vss 150
rmid mid vss 1k
rtop vbias gate_n 1meg
rbottom gate_n vss 1meg
.ends load

.control
set duts = ( dut )
set tied = ( dut )
set gates = ( dut.gate_n )
set cycles = 600
.endc
.include ../../bench/measure.inc

xdut port_dut vbat_dut bias_dut 0 load
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0
xhold_n xdut.gate_n gate_hold
.end
