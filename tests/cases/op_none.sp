* Operating point with no solution
* The node needs v = 1 + v^2, which has no real root.
* expect: void
* expect: says no DC operating point
.param pin_dbm=0 vdd=1.2

.subckt load port vbat vbias vss
rport port vss 150
rmid mid vss 1k
bnone vss none i=1+v(none)*v(none)
rnone none vss 1
.ends load

.control
set duts = ( dut )
set tied = ( dut )
set cycles = 300
.endc
.include ../../bench/measure.inc

xdut port_dut vbat_dut bias_dut 0 load
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0
.end
