* Harvester with a device shunt under ideal control
.param pin_dbm=5 vdd=1.5 vset=1.88 gain=10 offset=0.2 release=2000 smoothing=1 step_db=0 step_cycle=600

* Kit models and blocks, for a run by hand
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../spice/coil.spice
.include ../../../build/lmatch.spice
.include ../../../build/rectifier_core.spice
.include ../../../spice/harvester.spice
.include control.inc

* Shunt of a 5 V native device, DC-blocked at both ends
* Both channel terminals sit at vbat through 1 Mohm, so their n+ junctions
* stay reverse-biased over a 1.1 V swing. Two 0.5 pF MIMs carry half the
* channel's swing onto the gate, so the channel conducts alike in both
* halves of the cycle. The gate's DC comes from the control through 2 kohm,
* a time constant of about two cycles with the bootstrap.
.subckt device_shunt rf vss vbat gate_dc
xtop rf top sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xbottom bottom vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
rtop top vbat 1meg
rbottom bottom vbat 1meg
xchannel top gate bottom vss sky130_fd_pr__nfet_05v0_nvt w=150 l=0.9 nf=10 ad=10.9 as=12.6 pd=164 ps=190
xbootstrap_top top gate sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xbootstrap_bottom bottom gate sky130_fd_pr__cap_mim_m3_1 w=15 l=15
rgate gate_dc gate 2k
.ends device_shunt

.control
set duts = ( dut )
set gates = ( dut.gate_n dut.gate_p )
set cycles = 1000
save v(meas_witness) v(vbat_dut) v(xrf_dut.level) v(xdut.gate_n) v(xdut.gate_p)
save v(xdut.xcore.tapn) v(xdut.xcore.tapp) v(xdut.rf) v(xdut.grf) v(xcontrol.peak) v(xcontrol.smooth)
save v(gate_dc) v(xshunt.top) v(xshunt.bottom) v(xshunt.gate)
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

* Gate drive of the ideal control
* The gate sits offset above vbat at the threshold and rises by gain volts a volt of sensed pair above vset
bgate gate_dc 0 v=v(vbat_dut)+{offset}+{gain}*max(v(smooth)-{vset}, 0)
xshunt xdut.rf 0 vbat_dut gate_dc device_shunt

.include ../../../bench/pins.inc
.include window.inc
.control
let limit_peak = vecmax(v(xcontrol.peak))
let limit_last = v(xcontrol.peak)[length(time)-1]
echo "peak_max_v = $&limit_peak"
echo "peak_end_v = $&limit_last"
let limit_gate = v(gate_dc)[length(time)-1]
echo "gate_dc_end_v = $&limit_gate"
foreach limit_node top bottom gate
  let limit_low = vecmin(v(xshunt.$limit_node))
  let limit_high = vecmax(v(xshunt.$limit_node))
  echo "shunt_{$limit_node}_min_v = $&limit_low"
  echo "shunt_{$limit_node}_max_v = $&limit_high"
end
.endc
.end
