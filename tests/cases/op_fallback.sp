* Operating point left to the transient fallback
* The capacitor node has no DC path, so every DC method fails and ngspice
* reports the end of a short transient as the operating point.
* expect: void
* expect: says no DC operating point
.param pin_dbm=0 vdd=1.2

.subckt load port vbat vbias vss
rport port vss 150
rmid mid vss 1k
ifloat vss float 1u
cfloat float vss 1p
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
