* Harvester efficiency, free gates over a long run
.param pin_dbm=0 vdd=1.2

* Kit models and blocks, for a run by hand
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/coil.spice
.include ../build/lmatch.spice
.include ../build/rectifier_core.spice
.include ../spice/harvester.spice

.control
set duts = ( dut )
set gates = ( dut.gate_n dut.gate_p )
set cycles = 50000
.endc
.include measure.inc

* Harvester and fixture, no gate hold
xdut port_dut vbat_dut bias_dut 0 harvester
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0

* Print the figure even where the gate test fails
.control
let reference_pce = pce_pct_dut
echo "free_gate_pce_pct = $&reference_pce"
.endc
.end
