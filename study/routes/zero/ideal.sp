* Harvester with an ideal rf limiter
.param pin_dbm=5 vdd=1.5 vset=1.96 rate=0 gain=0.1 release=2000 smoothing=1 slope=0 gate_dbm=-100 step_db=0 step_cycle=600

* Kit models and blocks, for a run by hand
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../spice/coil.spice
.include ../../../build/lmatch.spice
.include ../../../build/rectifier_core.spice
.include ../../../spice/harvester.spice
.include control.inc

.control
set duts = ( dut )
set gates = ( dut.gate_n dut.gate_p )
set cycles = 1000
save v(meas_witness) v(vbat_dut) v(xrf_dut.level) v(xdut.gate_n) v(xdut.gate_p)
save v(xdut.xcore.tapn) v(xdut.xcore.tapp) v(xdut.rf) v(xdut.grf) v(xcontrol.peak) v(smooth)
save v(xshunt.siemens) v(xshunt.between) @b.xshunt.bshunt[i]
.endc
.include ../../../bench/measure.inc

* Harvester and fixture
xdut port_dut vbat_dut bias_dut 0 harvester
xrf_dut port_dut rf_stepped dbm={pin_dbm} step_db={step_db} step_cycle={step_cycle}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0
xhold_n xdut.gate_n gate_hold
xhold_p xdut.gate_p gate_hold
xcontrol smooth vbat_dut 0 xdut.gate_n xdut.gate_p xdut.mid ideal_control release={release} smoothing={smoothing}
xshunt xdut.rf 0 smooth ideal_shunt vset={vset} slope={slope} cell={vdd} rate={rate} gain={gain} dbm={pin_dbm} step_db={step_db} step_cycle={step_cycle} gate_dbm={gate_dbm}

.include ../../../bench/pins.inc
.include trace.inc
.include window.inc
.end
