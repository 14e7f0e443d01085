* Rectifier core, present devices
.subckt rectifier_core rf grf gate_p gate_n mid vbat vbias vss
+ m1_w=450 m1_l=0.48 m1_nf=45 m2_w=90 m2_l=0.25 m2_nf=9 cbp_side=28 cbn_side=18
*.PININFO rf:I grf:I gate_p:B gate_n:B mid:B vbat:B vbias:I vss:B
XCR mid rf sky130_fd_pr__cap_mim_m3_1 W=39 L=39 MF=1 m=1
XM1 vss gate_p mid mid sky130_fd_pr__pfet_01v8_lvt L={m1_l} W={m1_w} nf={m1_nf}
+ ad={int((m1_nf+1)/2)*m1_w/m1_nf*0.29} as={int((m1_nf+2)/2)*m1_w/m1_nf*0.29}
+ pd={2*int((m1_nf+1)/2)*(m1_w/m1_nf+0.29)} ps={2*int((m1_nf+2)/2)*(m1_w/m1_nf+0.29)}
+ nrd={0.29/m1_w} nrs={0.29/m1_w} sa=0 sb=0 sd=0 mult=1 m=1
XM2 vbat gate_n mid mid sky130_fd_pr__nfet_01v8_lvt L={m2_l} W={m2_w} nf={m2_nf}
+ ad={int((m2_nf+1)/2)*m2_w/m2_nf*0.29} as={int((m2_nf+2)/2)*m2_w/m2_nf*0.29}
+ pd={2*int((m2_nf+1)/2)*(m2_w/m2_nf+0.29)} ps={2*int((m2_nf+2)/2)*(m2_w/m2_nf+0.29)}
+ nrd={0.29/m2_w} nrs={0.29/m2_w} sa=0 sb=0 sd=0 mult=1 m=1
XCBP gate_p grf sky130_fd_pr__cap_mim_m3_1 W={cbp_side} L={cbp_side} MF=1 m=1
XCBN gate_n grf sky130_fd_pr__cap_mim_m3_1 W={cbn_side} L={cbn_side} MF=1 m=1

* Estimated wiring from the drawn core
* Pin-to-pin capacitance of the extracted present core. The MIM terms are
* 4.4% of each capacitor over the kit's value plus 12 aF/um2 of bottom plate,
* the well and gate wiring terms scale with each device's footprint and
* finger count.
cwire_mid_rf mid rf {0.044*2e-15*39.15*39.15}
cwire_rf_vss rf vss 29.5f
cwire_gp_grf gate_p grf {0.044*2e-15*(cbp_side+0.15)*(cbp_side+0.15)}
cwire_gn_grf gate_n grf {0.044*2e-15*(cbn_side+0.15)*(cbn_side+0.15)}
cwire_grf_vss grf vss {19.6e-15+12e-18*(cbp_side*cbp_side+cbn_side*cbn_side)}
cwire_mid_vss mid vss {92.4e-15*m1_w*(m1_l+0.29)/346.5}
cwire_gp_mid gate_p mid {30.2e-15*m1_nf/45}
cwire_gp_vss gate_p vss {28.7e-15*m1_nf/45}
cwire_mid_vbat mid vbat {21.7e-15*m2_w*(m2_l+0.29)/48.6}
cwire_vbat_vss vbat vss {20.7e-15*m2_w*(m2_l+0.29)/48.6}
cwire_gn_mid gate_n mid {5.1e-15*m2_nf/9}
cwire_gn_vss gate_n vss {4.8e-15*m2_nf/9}
cwire_gn_vbat gate_n vbat {4.2e-15*m2_nf/9}

* Bias divider and gate feeds, as drawn
XRA tapn vbias vss sky130_fd_pr__res_high_po_0p35 L=7200 mult=1 m=1
XRB tapp tapn vss sky130_fd_pr__res_high_po_0p35 L=1400 mult=1 m=1
XRC vss tapp vss sky130_fd_pr__res_high_po_0p35 L=7200 mult=1 m=1
XRGN feed_n_20_ tapn vss sky130_fd_pr__res_high_po_0p35 L=1800 mult=1 m=1
XRGN_GATE_19_ feed_n_19_ feed_n_20_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_18_ feed_n_18_ feed_n_19_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_17_ feed_n_17_ feed_n_18_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_16_ feed_n_16_ feed_n_17_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_15_ feed_n_15_ feed_n_16_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_14_ feed_n_14_ feed_n_15_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_13_ feed_n_13_ feed_n_14_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_12_ feed_n_12_ feed_n_13_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_11_ feed_n_11_ feed_n_12_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_10_ feed_n_10_ feed_n_11_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_9_ feed_n_9_ feed_n_10_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_8_ feed_n_8_ feed_n_9_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_7_ feed_n_7_ feed_n_8_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_6_ feed_n_6_ feed_n_7_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_5_ feed_n_5_ feed_n_6_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_4_ feed_n_4_ feed_n_5_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_3_ feed_n_3_ feed_n_4_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_2_ feed_n_2_ feed_n_3_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_1_ feed_n_1_ feed_n_2_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGN_GATE_0_ gate_n feed_n_1_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP feed_p_20_ tapp vss sky130_fd_pr__res_high_po_0p35 L=1800 mult=1 m=1
XRGP_GATE_19_ feed_p_19_ feed_p_20_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_18_ feed_p_18_ feed_p_19_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_17_ feed_p_17_ feed_p_18_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_16_ feed_p_16_ feed_p_17_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_15_ feed_p_15_ feed_p_16_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_14_ feed_p_14_ feed_p_15_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_13_ feed_p_13_ feed_p_14_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_12_ feed_p_12_ feed_p_13_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_11_ feed_p_11_ feed_p_12_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_10_ feed_p_10_ feed_p_11_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_9_ feed_p_9_ feed_p_10_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_8_ feed_p_8_ feed_p_9_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_7_ feed_p_7_ feed_p_8_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_6_ feed_p_6_ feed_p_7_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_5_ feed_p_5_ feed_p_6_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_4_ feed_p_4_ feed_p_5_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_3_ feed_p_3_ feed_p_4_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_2_ feed_p_2_ feed_p_3_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_1_ feed_p_1_ feed_p_2_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRGP_GATE_0_ gate_p feed_p_1_ vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
.ends rectifier_core
