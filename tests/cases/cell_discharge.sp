* Cell discharged by 100 uA and a 100 nA bias
* expect: icell_ua = -100.1 +- 0.001
* expect: bias_na = 100 +- 0.01
* expect: pce_pct = -12.012 +- 0.0005
.param pin_dbm=0 vdd=1.2

.subckt load port vbat vbias vss
rport port vss 150
rmid mid vss 1k
rbias vbias vss 12meg
idischarge vbat vss 100u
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
