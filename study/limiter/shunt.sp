* Harvester pins with a linear shunt at rf
.param pin_dbm=5 vdd=1.5 rshunt=300

* Kit models and blocks, for a run by hand
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/coil.spice
.include ../../build/lmatch.spice
.include ../../build/rectifier_core.spice
.include ../../spice/harvester.spice

* Shunt from rf to vss, p+ poly behind a MIM DC block
* The poly is 4 um wide and sized at the typical 48.2 ohm per square, so
* rshunt is the drawn value and moves with the poly corner. The 100 x 100 um
* MIM (about 20 pF, 9 ohm at 915 MHz) stands for an array and is nearly a
* short next to the resistor. The parameter must not be called r, because
* the kit's resistor has a parameter of that name and then reads nan.
.subckt rf_shunt rf vss ohms=300
xblock rf between sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xresistor between vss sky130_fd_pr__res_generic_po w=4 l={ohms*4/48.2}
.ends rf_shunt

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
.include ../../bench/measure.inc

* Harvester and fixture
xdut port_dut vbat_dut bias_dut 0 harvester
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0
xhold_n xdut.gate_n gate_hold
xhold_p xdut.gate_p gate_hold
xshunt xdut.rf 0 rf_shunt ohms={rshunt}

.include ../../bench/pins.inc
.end
