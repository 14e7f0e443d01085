* Harvester cell drain with RF off
.param vdd=1.5

* Kit models and blocks, for a run by hand (ngspice expands $PDK_ROOT)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/coil.spice
.include ../build/lmatch.spice
.include ../build/rectifier_core.spice
.include ../spice/harvester.spice

.control
set duts = ( dut )
set cycles = 200
.endc
.include measure.inc

* Harvester and fixture, source at zero
xdut port_dut vbat_dut bias_dut 0 harvester
xrf_dut port_dut rf_source on=0
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0
.end
