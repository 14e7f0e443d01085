* Route A varactor C(V) at 915 MHz
* Run by hand from this folder: ngspice -b cv.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0

* One 20 x 8 um thick-oxide nfet, source, drain and body tied
* The diffusion junctions are shorted by the tie, so their areas move nothing.
xcap body gate body body sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vgate gate 0 dc 0 ac 1
vbody body 0 0

.control
set num_threads=1

* Sweep the gate bias and take C from the gate current
let bias = -3
while bias le 3.01
  alter vgate dc = $&bias
  ac lin 1 915e6 915e6
  let cap = imag(-i(vgate))/(2*pi*915e6)*1e15
  echo "gate_to_body_v = $&bias cap_ff = $&cap"
  destroy
  let bias = bias + 0.25
end
.endc
.end
