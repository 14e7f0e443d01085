* Energy balance, schematic of the linear core's gate-end sections
.subckt rectifier_core rf grf gate_p gate_n mid vbat vbias vss
XRGN_GATE_0_ gate_n feed_n_1 vss sky130_fd_pr__res_high_po_0p35 L=10
XRGN_GATE_1_ feed_n_1 feed_n_2 vss sky130_fd_pr__res_high_po_0p35 L=10
XRGN feed_n_2 tapn vss sky130_fd_pr__res_high_po_0p35 L=50
XRGP_GATE_0_ gate_p feed_p_1 vss sky130_fd_pr__res_high_po_0p35 L=10
XRGP_GATE_1_ feed_p_1 feed_p_2 vss sky130_fd_pr__res_high_po_0p35 L=10
XRGP feed_p_2 tapp vss sky130_fd_pr__res_high_po_0p35 L=80
.ends
