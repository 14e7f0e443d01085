* Rectifier device strength, thin against thick oxide
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0

* Bias each device as it conducts
* Drain and body 100 mV from the source, as mid just past its rail.
vgn gn 0 0
vgp gp 0 0
egp gpn 0 gn 0 -1
vthin_n dthin_n 0 0.1
vthick_n dthick_n 0 0.1
vthin_p dthin_p 0 -0.1
vthick_p dthick_p 0 -0.1
xthin_n dthin_n gn 0 dthin_n sky130_fd_pr__nfet_01v8_lvt w=90 l=0.25 nf=9 ad=14.5 as=14.5 pd=110 ps=110
xthick_n dthick_n gn 0 dthick_n sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 nf=9 ad=14.5 as=14.5 pd=110 ps=110
xthin_p dthin_p gpn 0 dthin_p sky130_fd_pr__pfet_01v8_lvt w=450 l=0.48 nf=45 ad=66 as=66 pd=500 ps=500
xthick_p dthick_p gpn 0 dthick_p sky130_fd_pr__pfet_g5v0d10v5 w=450 l=0.5 nf=45 ad=66 as=66 pd=500 ps=500

* Sweep the gate drive
.control
dc vgn 0 1.6 0.05
let n_ratio = i(vthin_n)/i(vthick_n)
let p_ratio = i(vthin_p)/i(vthick_p)
print -i(vthin_n) -i(vthick_n) n_ratio i(vthin_p) i(vthick_p) p_ratio
.endc
.end
