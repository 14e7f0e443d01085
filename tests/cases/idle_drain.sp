* Cell drain with the source off, 500 nA load and 100 nA bias
* expect: drain_na = 600 +- 0.01
* expect: bias_na = 100 +- 0.01
* expect: absent pce_pct
.param vdd=1.5

.subckt load port vbat vbias vss
rport port vss 150
rmid mid vss 1k
rload vbat vss 3meg
rbias vbias vss 15meg
.ends load

.control
set duts = ( dut )
set tied = ( dut )
set cycles = 200
.endc
.include ../../bench/measure.inc

xdut port_dut vbat_dut bias_dut 0 load
xrf_dut port_dut rf_source on=0
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0
.end
