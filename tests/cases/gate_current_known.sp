* Mean gate currents of known loads
* gate_p drives 1 Meg to ground, so 0.591 uA flows in; gate_n drives 2 Meg to
* 1.2 V, so 0.2955 uA flows out. 1 pF on each gate adds mA of RF current.
* expect: gate_p_dc_na = 591 +- 0.5
* expect: gate_n_dc_na = -295.5 +- 0.5
* expect: gate_p_t100_na = 591 +- 3
* expect: gate_n_t100_na = -295.5 +- 3
* expect: gate_p_t400_na = 591 +- 3
* expect: gate_n_t100tight_na = -295.5 +- 3
.param f0=915e6 vdd=1.2

vgate_p gate_p 0 sin(0.591 1.294 {f0})
vgate_n gate_n 0 sin(0.609 1.418 {f0})
vcell vbat 0 {vdd}
rload_p gate_p 0 1meg
cload_p gate_p 0 1p
rload_n gate_n vbat 2meg
cload_n gate_n 0 1p

.include ../../bench/gate_current.inc
.end
