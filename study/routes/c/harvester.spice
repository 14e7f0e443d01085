* 915 MHz harvester, route C top level
.subckt harvester port vbat vbias vss l1=30.5n l2=23n
+ m1_w=1400 m1_l=0.5 m1_nf=140 m2_w=500 m2_l=0.5 m2_nf=50 cbp_side=28 cbn_side=18
xmatch port rf vss lmatch l1={l1}
* gate drive coil on the board, between the rf and grf pads
xl2 rf grf coil l={l2}
* pad loads, analog pads without ESD diodes (rf and grf swing below vss)
cpadrf rf vss 0.2p
cpadgrf grf vss 0.2p
xcore rf grf gate_p gate_n mid vbat vbias vss rectifier_core
+ m1_w={m1_w} m1_l={m1_l} m1_nf={m1_nf} m2_w={m2_w} m2_l={m2_l} m2_nf={m2_nf} cbp_side={cbp_side} cbn_side={cbn_side}
xwells mid vbat vss core_wells m1_w={m1_w} m1_l={m1_l} m1_nf={m1_nf} m2_w={m2_w} m2_l={m2_l} m2_nf={m2_nf}
.ends harvester

* Well junctions at the device sizes
* Areas and perimeters of the drawn present core, scaled with each device's
* footprint W (L + 0.29 um). The core's estimated wiring carries the well
* capacitance, so these cards hold only the junction current (cjo=0).
.subckt core_wells mid vbat vss m1_w=1400 m1_l=0.5 m1_nf=140 m2_w=500 m2_l=0.5 m2_nf=50
.param m1_scale={m1_w*(m1_l+0.29)/346.5} m2_scale={m2_w*(m2_l+0.29)/48.6}
* M1 n-well (mid) over the substrate
dnwell vss mid jnwell area={442.7*m1_scale} pj={97.0*sqrt(m1_scale)}
* M2 p-well (mid) over its deep n-well (vbat)
dpwell mid vbat jpwell area={83.9*m2_scale} pj={38.3*sqrt(m2_scale)}
* deep n-well (vbat) with its n-well ring over the substrate
ddnwell vss vbat jdnwell area={146.9*m2_scale} pj={49.7*sqrt(m2_scale)}
.model jnwell d level=1 is=4.21e-18 jsw=4.94e-18 n=1.0791 cjo=0
.model jpwell d level=1 is=1.4693e-17 jsw=7.41e-18 n=1.0791 cjo=0
.model jdnwell d level=1 is=6.1049e-17 jsw=8.1115e-16 n=1.0791 cjo=0
.ends core_wells
