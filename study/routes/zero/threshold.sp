* Thresholds of the limiter's candidate devices
.param pin_dbm=0 vdd=1.5

* Kit models, for a run by hand
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* Devices at W 10 um, drain 50 mV from the source, source and body at ground
vgate gate 0 0
bnegative pgate 0 v=-v(gate)
vthick thick_drain 0 0.05
vnative native_drain 0 0.05
vthin thin_drain 0 0.05
vpthick pthick_drain 0 -0.05
xthick thick_drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnative native_drain gate 0 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xthin thin_drain gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpthick pthick_drain pgate 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Keep the port power and cell voltage in the circuit, as every deck must
rpower power 0 {1k + 0*pin_dbm + 0*vdd}
vpower power 0 0

.control
* Take each gate voltage at 100 nA a square
dc vgate -0.5 2 1m
meas dc vth_thick_v find v(gate) when i(vthick)=-2e-6
meas dc vth_native_v find v(gate) when i(vnative)=-1.1111e-6
meas dc vth_thin_v find v(gate) when i(vthin)=-4e-6
meas dc vth_pthick_v find v(gate) when i(vpthick)=2e-6
echo "vth_thick_v = $&vth_thick_v"
echo "vth_native_v = $&vth_native_v"
echo "vth_thin_v = $&vth_thin_v"
echo "vth_pthick_v = $&vth_pthick_v"
let difference = vth_thick_v - vth_native_v
echo "vth_difference_v = $&difference"
.endc
.end
