* M2 branch current against gate and mid

* Read the cell source
* M1 returns to vss and the divider to its own source, so the cell source
* reads M2, its junctions and the well junctions on vbat alone.
vcell vbat 0 {vdd}
vmid mid 0 {vdd}
vgate gate_n 0 {vdd}
vgate_p gate_p 0 0
vbias vbias 0 {vdd}
xcore 0 0 gate_p gate_n mid vbat vbias 0 rectifier_core
xwells mid vbat 0 core_wells

.csparam cell_v={vdd}

.control
let low = cell_v - 2.4
let high = cell_v + 1.0
let gate_low = cell_v - 3.4
let gate_high = cell_v + 1.8
dc vmid $&low $&high 0.05 vgate $&gate_low $&gate_high 0.1
set wr_singlescale
set wr_vecnames
wrdata m2_iv.txt v(gate_n) v(mid) i(vcell)
.endc
