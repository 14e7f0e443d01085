* Wiring capacitance case: two named pairs, one internal net
.subckt rectifier_core rf grf gate_p gate_n mid vbat vbias vss
C0 mid rf 100f
C1 rf mid 40f
C2 gate_p vss 2.5e-15
C3 net_1_2 vss 9f
C4 gate_n feed_n_3 1f
.ends
