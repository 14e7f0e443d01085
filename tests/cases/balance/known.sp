* Energy balance, linear harvester with a known split
.param pin_dbm=0 vdd=1.2

* Stand-ins for the kit devices, plain linear parts
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
rchannel d s 150
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
rchannel d inner 250
cblock inner s 20p
.ends
.subckt sky130_fd_pr__res_high_po_0p35 r0 r1 sub l=1
rbody r0 r1 {10*l}
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 c=1p
cplate c0 c1 {c}
.ends

* Coil with a given series resistance
.subckt coil a b l=1n r=1
lcoil a n {l}
rloss n b {r}
.ends

.subckt lmatch port rf vss
xl1 port rf coil l=2n r=5
xc1 rf vss sky130_fd_pr__cap_mim_m3_1 c=0.5p
.ends

.subckt rectifier_core rf grf gate_p gate_n mid vbat vbias vss
xcr mid rf sky130_fd_pr__cap_mim_m3_1 c=20p
x1 vss gate_p mid mid sky130_fd_pr__pfet_01v8_lvt
x2 vbat gate_n mid mid sky130_fd_pr__nfet_01v8_lvt
xcbp gate_p grf sky130_fd_pr__cap_mim_m3_1 c=5p
xcbn gate_n grf sky130_fd_pr__cap_mim_m3_1 c=5p
x10 gate_n feed_n_1 vss sky130_fd_pr__res_high_po_0p35 l=10
x11 feed_n_1 feed_n_2 vss sky130_fd_pr__res_high_po_0p35 l=10
x12 feed_n_2 tapn vss sky130_fd_pr__res_high_po_0p35 l=50
x13 gate_p feed_p_1 vss sky130_fd_pr__res_high_po_0p35 l=10
x14 feed_p_1 feed_p_2 vss sky130_fd_pr__res_high_po_0p35 l=10
x15 feed_p_2 tapp vss sky130_fd_pr__res_high_po_0p35 l=80
x16 tapn vbias vss sky130_fd_pr__res_high_po_0p35 l=1000
x17 tapp tapn vss sky130_fd_pr__res_high_po_0p35 l=100
x18 vss tapp vss sky130_fd_pr__res_high_po_0p35 l=1000
xctn tapn vss sky130_fd_pr__cap_mim_m3_1 c=20p
xctp tapp vss sky130_fd_pr__cap_mim_m3_1 c=20p
cw0 gate_n vss 0.1p
cw1 mid vss 0.1p
.ends

.subckt harvester port vbat vbias vss
xmatch port rf vss lmatch
xl2 rf grf coil l=3n r=20
cpadrf rf vss 0.2p
cpadgrf grf vss 0.2p
xcore rf grf gate_p gate_n mid vbat vbias vss rectifier_core
xwells mid vbat vss core_wells
.ends

.subckt core_wells mid vbat vss
dnwell vss mid jwell area=100
dpwell mid vbat jwell area=100
.model jwell d level=1 is=1e-18 n=1.08 cjo=0
.ends

.control
set duts = ( dut )
set cycles = 300
.endc
.include ../../../bench/measure.inc

xdut port_dut vbat_dut bias_dut 0 harvester
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0
.end
