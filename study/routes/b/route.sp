* Harvester pins with route B capacitors on the gates
.param pin_dbm=-8 vdd=1.2 fingers_n=132 fingers_p=510 block_ratio=4 share_n=0.95 share_p=0.24

* Kit models and blocks, for a run by hand
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../spice/coil.spice
.include ../../../build/lmatch.spice
.include ../../../build/rectifier_core.spice
.include ../../../spice/harvester.spice

* Capacitor from a gate to mid, inverting on its device's blocking side
* Fingers are 5 x 0.5 um, short enough for the channel to follow 915 MHz.
* The diffusions and body sit on a node blocked from mid by a MIM of
* block_ratio times the capacitor's oxide capacitance (8.3 fF/um2), which
* stands for an array, with its bottom plate on mid at 12 aF/um2 to the
* substrate. The well's junction card carries the kit's area capacitance and
* leakage on an estimated 9 um2 of well per finger.
.subckt gate_cap_n gate mid well vss fingers=132 ratio=4
.param side={sqrt(ratio*fingers*2.5*8.3/2) - 0.15}
.param well_area={9*fingers} well_edge={4*sqrt(9*fingers)}
xcap well gate well well sky130_fd_pr__pfet_01v8_lvt w={5*fingers} l=0.5 nf={fingers}
+ ad={1.45*fingers} as={1.45*fingers} pd={10.6*fingers} ps={10.6*fingers}
xblock well mid sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
cplate mid vss {12e-18*side*side}
dwell vss well ps2nw area={well_area} pj={well_edge}
.model ps2nw d level=1 is=4.21e-18 jsw=4.94e-18 n=1.0791 cjo=9.155e-17 m=0.4509 vj=0.5348
+ cjsw=5.822e-16 mjsw=0.2433
.ends gate_cap_n

* The nfet type sits in an isolated p-well over a deep n-well at vbat
.subckt gate_cap_p gate mid well vbat vss fingers=510 ratio=4
.param side={sqrt(ratio*fingers*2.5*8.3/2) - 0.15}
.param well_area={9*fingers} well_edge={4*sqrt(9*fingers)}
xcap well gate well well sky130_fd_pr__nfet_01v8_lvt w={5*fingers} l=0.5 nf={fingers}
+ ad={1.45*fingers} as={1.45*fingers} pd={10.6*fingers} ps={10.6*fingers}
xblock well mid sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
cplate mid vss {12e-18*side*side}
dwell well vbat pw2dn area={well_area} pj={well_edge}
.model pw2dn d level=1 is=1.4693e-17 jsw=7.41e-18 n=1.0791 cjo=3.8945e-16 m=0.33982 vj=0.58758
+ cjsw=3.743e-16
.ends gate_cap_p

* Bias line, drawn like a gate feed
* The 200 um at the well end are 10 um sections, because one lumped
* resistor would hide the line's RF loss.
.subckt bias_line near far vss
xs1 near s1 vss sky130_fd_pr__res_high_po_0p35 l=10
xs2 s1 s2 vss sky130_fd_pr__res_high_po_0p35 l=10
xs3 s2 s3 vss sky130_fd_pr__res_high_po_0p35 l=10
xs4 s3 s4 vss sky130_fd_pr__res_high_po_0p35 l=10
xs5 s4 s5 vss sky130_fd_pr__res_high_po_0p35 l=10
xs6 s5 s6 vss sky130_fd_pr__res_high_po_0p35 l=10
xs7 s6 s7 vss sky130_fd_pr__res_high_po_0p35 l=10
xs8 s7 s8 vss sky130_fd_pr__res_high_po_0p35 l=10
xs9 s8 s9 vss sky130_fd_pr__res_high_po_0p35 l=10
xs10 s9 s10 vss sky130_fd_pr__res_high_po_0p35 l=10
xs11 s10 s11 vss sky130_fd_pr__res_high_po_0p35 l=10
xs12 s11 s12 vss sky130_fd_pr__res_high_po_0p35 l=10
xs13 s12 s13 vss sky130_fd_pr__res_high_po_0p35 l=10
xs14 s13 s14 vss sky130_fd_pr__res_high_po_0p35 l=10
xs15 s14 s15 vss sky130_fd_pr__res_high_po_0p35 l=10
xs16 s15 s16 vss sky130_fd_pr__res_high_po_0p35 l=10
xs17 s16 s17 vss sky130_fd_pr__res_high_po_0p35 l=10
xs18 s17 s18 vss sky130_fd_pr__res_high_po_0p35 l=10
xs19 s18 s19 vss sky130_fd_pr__res_high_po_0p35 l=10
xs20 s19 s20 vss sky130_fd_pr__res_high_po_0p35 l=10
xrest s20 far vss sky130_fd_pr__res_high_po_0p35 l=1600
.ends bias_line

.control
set duts = ( dut )
set gates = ( dut.gate_n dut.gate_p )
set cycles = 1000
* Add rf, grf, the taps and the capacitor wells to what the measurement saves
* A save list also limits the operating point, so it names every net that
* the measurement reads there too.
save v(meas_witness) v(vbat_dut) v(xrf_dut.level) v(xdut.gate_n) v(xdut.gate_p)
save v(xdut.xcore.tapn) v(xdut.xcore.tapp) v(xdut.rf) v(xdut.grf)
save v(well_n) v(well_p) v(bias_n) v(bias_p)
.endc
.include ../../../bench/measure.inc

* Harvester and fixture
xdut port_dut vbat_dut bias_dut 0 harvester
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0
xhold_n xdut.gate_n gate_hold
xhold_p xdut.gate_p gate_hold

* Route B parts on the core's pins
* Both wells are fed from taps of one divider, at share_n and share_p of vbat,
* so both shifts from mid's mean (about vbat/2) grow with the cell.
xcap_n xdut.gate_n xdut.mid well_n 0 gate_cap_n fingers={fingers_n} ratio={block_ratio}
xcap_p xdut.gate_p xdut.mid well_p vbat_dut 0 gate_cap_p fingers={fingers_p} ratio={block_ratio}
xline_n well_n bias_n 0 bias_line
xline_p well_p bias_p 0 bias_line
xupper vbat_dut bias_n 0 sky130_fd_pr__res_high_po_0p35 l={20000*(1 - share_n)}
xmiddle bias_n bias_p 0 sky130_fd_pr__res_high_po_0p35 l={20000*(share_n - share_p)}
xlower bias_p 0 0 sky130_fd_pr__res_high_po_0p35 l={20000*share_p}

* Hold each well at its operating point like the gates
* The line and block settle over about 10^5 cycles, so without the hold each
* well would keep its offset from mid's operating point instead of its own
* steady mean, which is its operating point because no DC flows there.
xhold_well_n well_n gate_hold
xhold_well_p well_p gate_hold

.include ../../../bench/pins.inc
.include pairs.inc
.include wells.inc
.end
