* Wiring capacitance case with an unreadable value
.subckt rectifier_core rf grf gate_p gate_n mid vbat vbias vss
C0 mid rf many
.ends
