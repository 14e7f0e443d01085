* Cycle count that is not a number
* expect: void
* expect: says the cycle count must be
.param pin_dbm=0 vdd=1.2

.subckt load port vbat vbias vss
rport port vss 150
rmid mid vss 1k
.ends load

.control
set duts = ( dut )
set tied = ( dut )
set cycles = fifteen
.endc
.include ../../bench/measure.inc

xdut port_dut vbat_dut bias_dut 0 load
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0
.end
