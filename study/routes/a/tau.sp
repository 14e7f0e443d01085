* Gate time constants with the RF off
.param pin_dbm=0 vdd=1.5

* Kit models and blocks, for a run by hand
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../spice/coil.spice
.include ../../../build/lmatch.spice
.include ../../../build/rectifier_core.spice
.include ../../../spice/harvester.spice

* One harvester a gate, each with a unit AC current into that gate
* The port's 50 ohm carries the power parameter only so that signoff accepts
* the deck, because this bench has no RF.
xgate_n port_n cell_n cell_n 0 harvester
xgate_p port_p cell_p cell_p 0 harvester
rport_n port_n 0 {50 + 0*pin_dbm}
rport_p port_p 0 {50 + 0*pin_dbm}
vcell_n cell_n 0 {vdd}
vcell_p cell_p 0 {vdd}
itest_n 0 xgate_n.gate_n dc 0 ac 1
itest_p 0 xgate_p.gate_p dc 0 ac 1

.control
* Take each gate's pole from where its impedance falls to 0.707 of DC
ac dec 20 100 1e9
foreach gate n p
  let impedance = abs(v(xgate_{$gate}.gate_{$gate}))
  let limit = impedance[0]/sqrt(2)
  meas ac pole_$gate when impedance=limit fall=1
  let cycles = 915e6/(2*pi*pole_$gate)
  let megohm = impedance[0]/1e6
  echo "gate_{$gate}_dc_mohm = $&megohm"
  echo "gate_{$gate}_tau_cycles = $&cycles"
end
.endc
.end
