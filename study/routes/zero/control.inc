* Route 0 control and port source

* Port source with a step in power
* The EMF ramps up over the first 100 cycles, as in rf_source, and jumps by
* step_db at step_cycle. The level node holds the final EMF, so the figures
* read the power after the step.
.subckt rf_stepped port params: dbm=0 step_db=0 step_cycle=600
.param emf={sqrt(0.4*10^(dbm/10))}
vlevel level 0 {emf}
brf open 0 v={emf}*(time*f0 < step_cycle ? 10^(-step_db/20) : 1)*min(time*f0/100,1)*sin(2*pi*f0*time)
rsource open sense 50
vsense sense port 0
.ends rf_stepped

* Ideal control of the worst pair
* The pair is read without load from the six terminal pairs of M1 and M2.
* The peak detector charges in a fraction of a cycle and releases over
* release cycles. Two sections of smoothing cycles each smooth its sawtooth,
* because a conductance that moves within the cycle clips rf at its crests,
* loses the gates' phase against mid and discharges the cell.
.subckt ideal_control smooth vbat vss gate_n gate_p mid params: release=2000 smoothing=1
bpair pair vss v=max(max(max(abs(v(vbat,gate_n)), abs(v(gate_p,vss))), max(abs(v(gate_n,mid)), abs(v(gate_p,mid)))), max(abs(v(mid,vss)), abs(v(mid,vbat))))
bcharge vss peak i=1*max(v(pair,peak), 0)
cpeak peak vss 1p
rrelease peak vss {release/f0/1p}
bcopy copy vss v=v(peak,vss)
rfirst copy first {smoothing/f0/1p}
cfirst first vss 1p
bsecond_copy second_copy vss v=v(first,vss)
rsecond second_copy smooth {smoothing/f0/1p}
csmooth smooth vss 1p
.ends ideal_control

* Ideal shunt under proportional and integral control
* The conductance rises by gain (S/V) with the smoothed pair above vset.
* Its integral part, in mS, is the voltage of node siemens, which integrates
* the error at rate and stops at zero. The shunt sits behind the same MIM DC
* block as the set-point bench. While the available power, ramp and step
* included, stays below gate_dbm the shunt is open, as an ideal power
* detector would hold it. The set point moves by slope volts a volt of cell
* from its value at 1.2 V.
.subckt ideal_shunt rf vss smooth params: vset=1.96 slope=0 cell=1.2 rate=2.4e8 gain=0.1 dbm=0 step_db=0 step_cycle=600 gate_dbm=-100
.param setpoint={vset + slope*(cell - 1.2)}
bintegrate vss siemens i=1p*{rate}*(v(smooth,vss) > {setpoint} ? v(smooth,vss)-{setpoint} : (v(siemens,vss) > 0 ? v(smooth,vss)-{setpoint} : 0))
csiemens siemens vss 1p
rfloor siemens vss 1t
xblock rf between sky130_fd_pr__cap_mim_m3_1 w=100 l=100
bshunt between vss i=({dbm}+20*log10(max(min(time*f0/100,1)*(time*f0 < {step_cycle} ? 10^(-{step_db}/20) : 1),1e-6)) >= {gate_dbm} ? 1 : 0)*v(between,vss)*(1e-3*max(v(siemens,vss), 0)+{gain}*max(v(smooth,vss)-{setpoint}, 0))
rbetween between vss 1g
.ends ideal_shunt
