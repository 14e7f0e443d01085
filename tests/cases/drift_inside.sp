* Cell current drifting by 4.5e-5 of its start each cycle
* expect: drift_pct = 0.44499 +- 0.0005
* expect: icell_ua = 101.125 +- 0.001
.param pin_dbm=0 vdd=1.2

.subckt load port vbat vbias vss
rport port vss 150
rmid mid vss 1k
bcharge vss vbat i=100u*(1+4.5e-5*time*915e6)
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
