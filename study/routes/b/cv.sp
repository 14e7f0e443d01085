* Route B capacitor C(V) at 915 MHz
* Run by hand from this folder: ngspice -b cv.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
.param finger_w=5 finger_l=0.5

* One finger of each, gate against the channel side (diffusions and body)
vgate_n gate_n 0 dc 0 ac 1
xcap_n well_n gate_n well_n well_n sky130_fd_pr__pfet_01v8_lvt w={finger_w} l={finger_l}
+ ad={finger_w*0.29} as={finger_w*0.29} pd={2*(finger_w + 0.29)} ps={2*(finger_w + 0.29)}
vwell_n well_n 0 0
vgate_p gate_p 0 dc 0 ac 1
xcap_p well_p gate_p well_p well_p sky130_fd_pr__nfet_01v8_lvt w={finger_w} l={finger_l}
+ ad={finger_w*0.29} as={finger_w*0.29} pd={2*(finger_w + 0.29)} ps={2*(finger_w + 0.29)}
vwell_p well_p 0 0

.control
* Sweep the gate bias and take C from the channel side's current
let area = 5*0.5
echo "vgb_v cn_ff cp_ff cn_ff_um2 cp_ff_um2"
let step = -20
while step le 20
  let bias = step/10
  alter vgate_n dc = $&bias
  alter vgate_p dc = $&bias
  ac lin 1 915meg 915meg
  let cn = imag(i(vwell_n))/(2*pi*915e6)*1e15
  let cp = imag(i(vwell_p))/(2*pi*915e6)*1e15
  let cn_area = cn/area
  let cp_area = cp/area
  echo "$&bias $&cn $&cp $&cn_area $&cp_area"
  destroy
  let step = step + 1
end
.endc
.end
