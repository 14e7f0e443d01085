* Match with L1 as a parameter
.subckt lmatch port rf vss l1=30.5n
*.PININFO port:B rf:B vss:B
XL1 port rf coil l={l1}
XC1 rf vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
.ends
