* Harvester power conversion efficiency, route C
* Thick-oxide sizes from the hand estimate at ss_cold, -8 dBm
.param pin_dbm=-8 vdd=1.2 l1=30.5n l2=23n
.param m1_w=1400 m1_l=0.5 m1_nf=140 m2_w=500 m2_l=0.5 m2_nf=50
.param cbp_side=28 cbn_side=18

* Kit models and blocks, for a run by hand (ngspice expands $PDK_ROOT)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../spice/coil.spice
.include lmatch.spice
.include rectifier_core_thick.spice
.include harvester.spice

.control
set duts = ( dut )
set gates = ( dut.gate_n dut.gate_p )
set cycles = 1000
.endc
.include ../../../bench/measure.inc

* Harvester and fixture
xdut port_dut vbat_dut bias_dut 0 harvester l1={l1} l2={l2}
+ m1_w={m1_w} m1_l={m1_l} m1_nf={m1_nf} m2_w={m2_w} m2_l={m2_l} m2_nf={m2_nf} cbp_side={cbp_side} cbn_side={cbn_side}
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0
xhold_n xdut.gate_n gate_hold
xhold_p xdut.gate_p gate_hold
.end
