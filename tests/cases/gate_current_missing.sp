* Gate current deck without the gate_n source
* expect: void
.param f0=915e6 vdd=1.2

vgate_p gate_p 0 sin(0.591 1.294 {f0})
vcell vbat 0 {vdd}
rload_p gate_p 0 1meg
cload_p gate_p 0 1p
rload_n gate_n vbat 2meg
cload_n gate_n 0 1p

.include ../../bench/gate_current.inc
.end
