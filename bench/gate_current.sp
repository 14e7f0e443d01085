* Rectifier gate current against the time step
.param f0=915e6 vdd=1.2

* Kit models at the fast corner and 70 C (ngspice expands $PDK_ROOT)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 70

* Drive mid and each gate as at ff_hot, 0 dBm, 1.2 V
* Mean levels and fundamental amplitudes come from the held pce bench at that
* point. Each gate sees only its own source and device, so the mean source
* current over whole cycles is the device's mean gate current.
vmid mid 0 sin(0.605 0.975 {f0})
vgate_p gate_p 0 sin(0.591 1.294 {f0})
vgate_n gate_n 0 sin(0.609 1.418 {f0})
vcell vbat 0 {vdd}

* Rectifier devices as in rectifier_core
xm1 0 gate_p mid mid sky130_fd_pr__pfet_01v8_lvt L=0.35 W=360 nf=36
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xm2 vbat gate_n mid mid sky130_fd_pr__nfet_01v8_lvt L=0.25 W=60 nf=6
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

.include gate_current.inc
.end
