* Small cell current drifting by 5e-4 of its start each cycle
* The drift is judged against 5% of Pavail/Vcell, 41.7 uA here.
* expect: drift_pct = 0.48 +- 0.0005
* expect: icell_ua = 4.5 +- 0.0001
.param pin_dbm=0 vdd=1.2

.subckt load port vbat vbias vss
rport port vss 150
rmid mid vss 1k
bcharge vss vbat i=4u*(1+5e-4*time*915e6)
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
