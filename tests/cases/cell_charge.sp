* Cell charged by 100 uA less a 100 nA bias, 3 dBm, 1.5 V
* expect: icell_ua = 99.9 +- 0.001
* expect: bias_na = 100 +- 0.01
* expect: pce_pct = 7.5103 +- 0.0005
.param pin_dbm=3 vdd=1.5

.subckt load port vbat vbias vss
rport port vss 150
rmid mid vss 1k
rbias vbias vss 15meg
icharge vss vbat 100u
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
