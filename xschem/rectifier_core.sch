v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rectifier core} -760 -1020 0 0 0.5 0.5 {}
T {Ports} -760 -900 0 0 0.3 0.3 {}
T {Rectifier devices} -280 -900 0 0 0.3 0.3 {}
T {CR: 3 pF, large against
the roughly 0.3 pF at mid,
so mid follows rf.} -280 -690 0 0 0.2 0.2 {}
T {M1: L 0.48 um, above the
least 0.35 um, cuts the RF-off
drain at ff_hot, 1.5 V to 366 nA
against the wider tap separation
(430 nA at 0.45 um). W 450 um in
45 fingers of 10 um keeps its
drop low at 0 dBm. About 1.8 pF
of gate.} 0 -690 0 0 0.2 0.2 {}
T {M2: L 0.25 um, longer than
the least 0.15 um, where this
device leaks least at ff_hot.
W 90 um in 9 fingers lowers its
drop and so rf's swing, which
sets the stress of the gate
pairs. mid 0.31 V over vbat
against 0.43 V under vss at
0 dBm (tt, extracted core).} 300 -690 0 0 0.2 0.2 {}
T {Gate DC blocks} 620 -900 0 0 0.3 0.3 {}
T {CBP 1.6 pF, CBN 0.68 pF.
Each sets its gate's share of
the grf swing against the gate
capacitance: gate_n 0.90 and
gate_p 0.86 times grf at 0 dBm.} 620 -690 0 0 0.2 0.2 {}
T {Bias divider} 760 -460 0 0 0.3 0.3 {}
T {RA, RB, RC: about 14 Mohm in all
for a bias current near 95 nA
at 1.5 V. Taps 8.9% of vbias apart
about vbias/2. The separation lowers
the stress of both gate pairs at
0 dBm, and the RF-off stack leakage
that it raises at ff_hot sets its
upper bound, because both bodies
sit at mid.} 760 -260 0 0 0.2 0.2 {}
T {Operating values} -760 -440 0 0 0.3 0.3 {}
T {tt, 0 dBm, 1.2 V cell, extracted core,
held pins bench, last 100 cycles.
tapn 0.653 V, tapp 0.547 V, equal
to their operating points.
Bias current 75.6 nA.
Amplitude, half of peak to peak:
gate_n 1.33 V, gate_p 1.27 V,
grf 1.47 V, rf 0.96 V.
Gate DC stays at its tap level.} -760 -380 0 0 0.2 0.2 {}
T {Gate feed resistors} -280 -60 0 0 0.3 0.3 {}
T {RGN, RGP: 2 Mohm each, so the RF at a gate never reaches the divider
taps. Only one resistor end sits on each gate, halving the RF loss of
the bias path. Each feed is 2000 um in all, 1800 um in RGN or RGP
and 200 um in the sections.} -280 280 0 0 0.2 0.2 {}
T {The 200 um at the gate end is split into 20 sections of 10 um, section 0
on the gate, because poly on an RF-swinging gate is a distributed RC
line that dissipates RF power. One lumped resistor would hide that loss.} -280 370 0 0 0.2 0.2 {}
N 80 -790 80 -760 {lab=mid}
N 380 -760 380 -730 {lab=mid}
C {devices/ipin.sym} -640 -820 0 0 {name=p1 lab=rf}
C {devices/ipin.sym} -640 -780 0 0 {name=p2 lab=grf}
C {devices/iopin.sym} -700 -740 0 0 {name=p3 lab=gate_p}
C {devices/iopin.sym} -700 -700 0 0 {name=p4 lab=gate_n}
C {devices/iopin.sym} -700 -660 0 0 {name=p5 lab=mid}
C {devices/iopin.sym} -700 -620 0 0 {name=p6 lab=vbat}
C {devices/ipin.sym} -640 -580 0 0 {name=p7 lab=vbias}
C {devices/iopin.sym} -700 -540 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -760 0 0 {name=CR
model=cap_mim_m3_1
W=39
L=39
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} -200 -790 0 0 {name=l1 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -200 -730 0 0 {name=l2 sig_type=std_logic lab=rf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -760 0 0 {name=M1
W=450
L=0.48
nf=45
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -730 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 -760 0 0 {name=l4 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 80 -790 0 1 {name=l5 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -760 0 0 {name=M2
W=90
L=0.25
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -790 0 1 {name=l6 sig_type=std_logic lab=vbat}
C {devices/lab_pin.sym} 340 -760 0 0 {name=l7 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 380 -730 0 1 {name=l8 sig_type=std_logic lab=mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -760 0 0 {name=CBP
model=cap_mim_m3_1
W=28
L=28
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -790 0 0 {name=l9 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 700 -730 0 0 {name=l10 sig_type=std_logic lab=grf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -760 0 0 {name=CBN
model=cap_mim_m3_1
W=18
L=18
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -790 0 0 {name=l11 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 900 -730 0 0 {name=l12 sig_type=std_logic lab=grf}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 -340 0 0 {name=RA
L=7200
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 840 -370 0 0 {name=l19 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 840 -310 0 0 {name=l20 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 820 -340 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -340 0 0 {name=RB
L=1400
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1040 -370 0 0 {name=l22 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 1040 -310 0 0 {name=l23 sig_type=std_logic lab=tapp}
C {devices/lab_pin.sym} 1020 -340 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 -340 0 0 {name=RC
L=7200
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1240 -370 0 0 {name=l25 sig_type=std_logic lab=tapp}
C {devices/lab_pin.sym} 1240 -310 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -340 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -160 60 0 0 {name=RGN
L=1800
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} -160 30 0 0 {name=l28 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} -160 90 0 0 {name=l29 sig_type=std_logic lab=feed_n[20]}
C {devices/lab_pin.sym} -180 60 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -160 200 0 0 {name=RGN_GATE[19:0]
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} -160 170 0 0 {name=l31 sig_type=std_logic lab=feed_n[20:1]}
C {devices/lab_pin.sym} -160 230 0 0 {name=l32 sig_type=std_logic lab=feed_n[19:1],gate_n}
C {devices/lab_pin.sym} -180 200 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 60 0 0 {name=RGP
L=1800
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 240 30 0 0 {name=l34 sig_type=std_logic lab=tapp}
C {devices/lab_pin.sym} 240 90 0 0 {name=l35 sig_type=std_logic lab=feed_p[20]}
C {devices/lab_pin.sym} 220 60 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 200 0 0 {name=RGP_GATE[19:0]
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 240 170 0 0 {name=l37 sig_type=std_logic lab=feed_p[20:1]}
C {devices/lab_pin.sym} 240 230 0 0 {name=l38 sig_type=std_logic lab=feed_p[19:1],gate_p}
C {devices/lab_pin.sym} 220 200 0 0 {name=l39 sig_type=std_logic lab=vss}
