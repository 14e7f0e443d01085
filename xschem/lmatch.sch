v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {L-match} -300 -300 0 0 0.5 0.5 {}
T {L1: 30.5 nH board coil, sized on the
extracted core for charge at ss_cold, -8 dBm
(4.4 uA). On the schematic with wiring a
larger L1 lowers it again and costs PCE.
C1: 2 x 2 um, a trim site only. The core's
gate branch and the rf pad already exceed the
shunt capacitance that the match needs.} -80 20 0 0 0.2 0.2 {}
N -120 -160 -40 -160 {lab=port}
N 40 -160 160 -160 {lab=rf}
N 160 -160 160 -110 {lab=rf}
N 160 -50 160 -20 {lab=vss}
C {devices/iopin.sym} -260 -180 0 0 {name=p1 lab=port}
C {devices/iopin.sym} -260 -140 0 0 {name=p2 lab=rf}
C {devices/iopin.sym} -260 -100 0 0 {name=p3 lab=vss}
C {coil.sym} 0 -160 0 0 {name=L1
l=30.5n
spiceprefix=X
}
C {devices/lab_pin.sym} -120 -160 0 0 {name=l1 sig_type=std_logic lab=port}
C {devices/lab_pin.sym} 160 -160 0 1 {name=l2 sig_type=std_logic lab=rf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -80 0 0 {name=C1
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -20 0 0 {name=l3 sig_type=std_logic lab=vss}
