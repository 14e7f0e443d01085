* 915 MHz harvester, top level
.subckt harvester port vbat vbias vss
xmatch port rf vss lmatch
* gate drive coil on the board, between the rf and grf pads
* 29 nH keeps the gate branch below resonance, gates about 1.3 times rf at 0 dBm
xl2 rf grf coil l=29n
* pad loads, analog pads without ESD diodes (rf and grf swing below vss)
cpadrf rf vss 0.2p
cpadgrf grf vss 0.2p
xcore rf grf gate_p gate_n mid vbat vbias vss rectifier_core
.ends harvester
