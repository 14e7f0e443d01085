* Harvester against the diode-tied rectifier
.param pin_dbm=0 vdd=1.2

* Kit models and blocks, for a run by hand (ngspice expands $PDK_ROOT)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/coil.spice
.include ../build/lmatch.spice
.include ../build/rectifier_core.spice
.include ../spice/harvester.spice
.include ../spice/harvester_diode.spice

.control
set duts = ( dut diode )
set tied = ( diode )
set gates = ( dut.gate_n dut.gate_p )
set cycles = 1000
.endc
.include measure.inc

* Harvester and fixture
xdut port_dut vbat_dut bias_dut 0 harvester
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0
xhold_n xdut.gate_n gate_hold
xhold_p xdut.gate_p gate_hold

* Diode-tied reference and fixture
xdiode port_diode vbat_diode bias_diode 0 harvester_diode
xrf_diode port_diode rf_source dbm={pin_dbm}
vcell_diode vbat_diode 0 {vdd}
vbias_diode vbat_diode bias_diode 0

.control
if (settled_dut eq 1) & (settled_diode eq 1)
  let gain = pce_pct_dut - pce_pct_diode
  echo "gain_pts = $&gain"
else
  echo "gain_pts = nan"
end
.endc
.end
