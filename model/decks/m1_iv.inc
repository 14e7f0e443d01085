* M1 branch current against gate and mid

* Tie vbat to mid
* M2 then has no drain voltage, so the mid source reads M1, its junctions
* and the n-well junction alone.
vmid mid 0 0
vgate gate_p 0 0
vgate_n gate_n 0 0
emirror vbat 0 mid 0 1
vbias vbias 0 {vdd}
xcore 0 0 gate_p gate_n mid vbat vbias 0 rectifier_core
xwells mid vbat 0 core_wells

.csparam cell_v={vdd}

.control
let high = cell_v + 1.1
let gate_high = cell_v + 1.6
dc vmid -1.2 $&high 0.05 vgate -2.0 $&gate_high 0.1
set wr_singlescale
set wr_vecnames
wrdata m1_iv.txt v(gate_p) v(mid) i(vmid)
.endc
