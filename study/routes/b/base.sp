* Harvester pins without route B, for its baseline
.param pin_dbm=0 vdd=1.2

* Kit models and blocks, for a run by hand (ngspice expands $PDK_ROOT)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../spice/coil.spice
.include ../../../build/lmatch.spice
.include ../../../build/rectifier_core.spice
.include ../../../spice/harvester.spice

.control
set duts = ( dut )
set gates = ( dut.gate_n dut.gate_p )
set cycles = 1000
* Add rf, grf and the taps to what the measurement saves
* A save list also limits the operating point, so it names every net that
* the measurement reads there too.
save v(meas_witness) v(vbat_dut) v(xrf_dut.level) v(xdut.gate_n) v(xdut.gate_p)
save v(xdut.xcore.tapn) v(xdut.xcore.tapp) v(xdut.rf) v(xdut.grf)
.endc
.include ../../../bench/measure.inc

* Harvester and fixture
xdut port_dut vbat_dut bias_dut 0 harvester
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0
xhold_n xdut.gate_n gate_hold
xhold_p xdut.gate_p gate_hold

.include ../../../bench/pins.inc
.include pairs.inc
.end
