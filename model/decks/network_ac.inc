* Linear network of the harvester at the carrier and its harmonics

* Drive port, rf and mid through 1 F blocks
* The blocks leave the DC operating point as in use (RF off), and at the
* carrier each source sets its node. A 1 Gohm return gives the port its DC.
xdut port vbat vbias 0 harvester
vcell vbat 0 {vdd}
vbias_meter vbat vbias 0
vport port_drive 0 dc 0 ac 0
cport port_drive port 1
rport port 0 1g
vrf rf_drive 0 dc 0 ac 0
crf rf_drive xdut.rf 1
vmid mid_drive 0 dc 0 ac 0
cmid mid_drive xdut.mid 1

.control
op
echo "op mid = $&v(xdut.mid)"
echo "op gate_n = $&v(xdut.gate_n)"
echo "op gate_p = $&v(xdut.gate_p)"
echo "op bias = $&i(vbias_meter)"

* Excite one node at a time
foreach node port rf mid
  alter vport acmag=0
  alter vrf acmag=0
  alter vmid acmag=0
  alter v$node acmag=1
  ac lin 3 915e6 2745e6
  let k = 0
  while k < 3
    let value = i(vport)[k]
    let part = imag(value)
    let value = real(value)
    echo "ac $node $&k i_port = $&value $&part"
    let value = i(vrf)[k]
    let part = imag(value)
    let value = real(value)
    echo "ac $node $&k i_rf = $&value $&part"
    let value = i(vmid)[k]
    let part = imag(value)
    let value = real(value)
    echo "ac $node $&k i_mid = $&value $&part"
    let value = v(xdut.gate_n)[k]
    let part = imag(value)
    let value = real(value)
    echo "ac $node $&k v_gate_n = $&value $&part"
    let value = v(xdut.gate_p)[k]
    let part = imag(value)
    let value = real(value)
    echo "ac $node $&k v_gate_p = $&value $&part"
    let value = v(xdut.grf)[k]
    let part = imag(value)
    let value = real(value)
    echo "ac $node $&k v_grf = $&value $&part"
    let value = i(l.xdut.xmatch.xl1.lcoil)[k]
    let part = imag(value)
    let value = real(value)
    echo "ac $node $&k i_l1 = $&value $&part"
    let value = i(l.xdut.xl2.lcoil)[k]
    let part = imag(value)
    let value = real(value)
    echo "ac $node $&k i_l2 = $&value $&part"
    let k = k + 1
  end
end
.endc
