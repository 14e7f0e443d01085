* 915 MHz harvester, top level
.subckt harvester port vbat vbias vss
xmatch port rf vss lmatch
* gate drive coil on the board, between the rf and grf pads
* 23 nH keeps the gate branch below resonance, gates 1.3 to 1.4 times rf at 0 dBm
xl2 rf grf coil l=23n
* pad loads, analog pads without ESD diodes (rf and grf swing below vss)
cpadrf rf vss 0.2p
cpadgrf grf vss 0.2p
xcore rf grf gate_p gate_n mid vbat vbias vss rectifier_core
xwells mid vbat vss core_wells
.ends harvester

* Well junctions of the drawn core
* The extraction carries each well's capacitance, so these cards hold only
* the junction current (cjo=0). Areas in um2 and perimeters in um, read from
* the drawn core. The kit's own parasitic well diode cards stop the transient
* once forward biased, so plain level-1 cards with its js and jsw stand in.
.subckt core_wells mid vbat vss
* M1 n-well (mid) over the substrate
dnwell vss mid jnwell area=442.7 pj=97.0
* M2 p-well (mid) over its deep n-well (vbat)
dpwell mid vbat jpwell area=83.9 pj=38.3
* deep n-well (vbat) with its n-well ring over the substrate
ddnwell vss vbat jdnwell area=146.9 pj=49.7
.model jnwell d level=1 is=4.21e-18 jsw=4.94e-18 n=1.0791 cjo=0
.model jpwell d level=1 is=1.4693e-17 jsw=7.41e-18 n=1.0791 cjo=0
.model jdnwell d level=1 is=6.1049e-17 jsw=8.1115e-16 n=1.0791 cjo=0
.ends core_wells
