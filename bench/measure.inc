* Harvester measurement

* Set the carrier, the gate hold timing and the solver
* Gear with reltol=1e-5 is needed, because looser settings were seen to drift
* a gate mean by 15 mV over 3000 cycles through numerical charge loss.
.param f0=915e6
.csparam meas_f0={f0}
.options method=gear reltol=1e-5
.options noinit

* Witness the DC solution
* A true operating point holds the witness at exactly 1 V. When every DC
* method fails, ngspice silently takes the end of a short transient from 0 V
* instead, which leaves the witness near 0 V.
vmeas_witness meas_witness_source 0 1
rmeas_witness meas_witness_source meas_witness 1g
cmeas_witness meas_witness 0 1m

* Drive a port through 50 ohm
* Place one as xrf_T on net port_T of each DUT tag T, with dbm={pin_dbm}, or
* with on=0 for a run without RF. The EMF ramps up over the first 100 cycles.
.subckt rf_source port params: dbm=0 on=1
.param emf={on*sqrt(0.4*10^(dbm/10))}
vlevel level 0 {emf}
brf open 0 v={emf}*min(time*f0/100,1)*sin(2*pi*f0*time)
rsource open sense 50
vsense sense port 0
.ends rf_source

* Hold a gate net at its operating point
* Place one on each net listed in gates. The gate settles through megohms
* over thousands of cycles, so the hold pulls its mean to the operating point
* through 20 kohm, then fades out with a 3-cycle time constant from
* 110 cycles before the end. The memory capacitor is open at DC, so it stores
* the operating point and the hold draws no current there.
* The hold senses the gate through two 9-cycle low-pass sections, so it
* carries almost no RF current. One section let about 2% of the gate swing
* through the hold, which at -8 dBm moved the cell current enough that its
* release alone failed the drift test.
* The release comes late because a free gate drifts in simulation. The kit's
* MOS models have no gate current (igcmod = igbmod = 0) and every other part
* on a gate is linear, so the drift is numerical, left by the integration.
* The hold is valid only while the gate's steady mean is its operating point.
.global meas_release
vmeas_release meas_release 0 0
.subckt gate_hold net
ecopy copy 0 net 0 1
rmemory copy memory 1g
cmemory memory 0 1m
rsense copy between 10k
cbetween between 0 1p
rsmooth between mean 10k
csense mean 0 1p
bhold net 0 i=(v(mean)-v(memory))*5e-5*min(1,exp((v(meas_release)-time*f0)/3))
.ends gate_hold

.control

* Check the deck's variables
* The deck sets these in a .control block above its .include line:
*   duts    DUT tags. Tag T is instance xT (port vbat vbias vss, vss on
*           ground, net mid inside), source xrf_T, cell vcell_T from net
*           vbat_T to ground, and 0 V ammeter vbias_T from vbat_T to vbias.
*   cycles  RF cycles in the transient, at least 500 with a hold
*   gates   held gate nets as TAG.NET, such as dut.gate_n (optional)
*   tied    DUT tags whose gates are tied to mid inside (optional). Every
*           other DUT must have the nets gate_n and gate_p, which the stress
*           pairs read whether the gates are held or free.
if $?duts eq 0
  echo "measurement void: duts is not set"
  quit 1
end
set meas_count = ( $duts )
if $#meas_count eq 0
  echo "measurement void: no DUT tag in duts"
  quit 1
end
if $?gates eq 0
  set gates = ( )
end
if $?tied eq 0
  set tied = ( )
end
foreach t $tied
  set meas_owned = 0
  foreach d $duts
    strcmp meas_same $d $t
    if $meas_same eq 0
      set meas_owned = 1
    end
  end
  if $meas_owned eq 0
    echo "measurement void: tied names $t, which is no DUT tag"
    quit 1
  end
  foreach g $gates
    strstr meas_dot $g {$t}.
    if $meas_dot eq 0
      echo "measurement void: DUT $t is tied, but its gate $g is listed"
      quit 1
    end
  end
end
let meas_cycles = 0
if $?cycles
  let meas_cycles = $cycles
end
let meas_least = 200
if $#gates gt 0
  let meas_least = 500
end
if (meas_cycles lt meas_least) | (meas_cycles gt 100000) | (meas_cycles ne floor(meas_cycles))
  echo "measurement void: the cycle count must be a whole number from $&meas_least to 100000"
  quit 1
end
let meas_period = 1/meas_f0
let meas_step = meas_period/100
let meas_stop = meas_cycles*meas_period
* Pad the stop time, because $& passes it with six digits only
let meas_padded = meas_stop*(1 + 1e-5)

* Run the operating point
op
set meas_opplot = $curplot
setplot const
* Test each check in the passing sense, so a nan fails it
let meas_witness_op = 0
let meas_witness_op = {$meas_opplot}.v(meas_witness)
let meas_good = abs(meas_witness_op - 1) lt 1e-3
if meas_good eq 0
  echo "measurement void: no DC operating point, witness at $&meas_witness_op V"
  quit 1
end

* Read each DUT's cell and source level
foreach d $duts
  let meas_vbat_$d = 0
  let meas_vbat_$d = {$meas_opplot}.v(vbat_$d)
  let meas_emf_$d = -1
  let meas_emf_$d = {$meas_opplot}.v(xrf_{$d}.level)
  let meas_good = (meas_vbat_$d gt 0) & (meas_vbat_$d lt 10) & (meas_emf_$d ge 0) & (meas_emf_$d lt 100)
  if meas_good eq 0
    echo "measurement void: no cell voltage or RF level for DUT $d"
    quit 1
  end
end

* Record the gate operating points
foreach g $gates
  strstr meas_dot $g .
  set meas_tag = ""
  set meas_owned = 0
  if $meas_dot gt 0
    strslice meas_tag $g 0 $meas_dot
    let meas_from = $meas_dot + 1
    strslice meas_net $g $&meas_from 100
    foreach d $duts
      strcmp meas_same $d $meas_tag
      if $meas_same eq 0
        set meas_owned = 1
      end
    end
  end
  if $meas_owned eq 0
    echo "measurement void: gate $g names no DUT tag"
    quit 1
  end
  let meas_gop_$meas_tag$meas_net = -1e9
  let meas_gop_$meas_tag$meas_net = {$meas_opplot}.v(x$g)
  let meas_value = meas_gop_$meas_tag$meas_net
  let meas_good = (meas_value ge 0) & (meas_value le meas_vbat_$meas_tag)
  if meas_good eq 0
    echo "measurement void: operating point of x$g is outside the rails"
    quit 1
  end
  echo "operating point: x$g at $&meas_value V"
end

* Mark the tied DUTs
foreach d $duts
  let meas_tied_$d = 0
  foreach t $tied
    strcmp meas_same $d $t
    if $meas_same eq 0
      let meas_tied_$d = 1
    end
  end
end

* Save what the figures need
save v(meas_witness)
foreach d $duts
  save i(vcell_$d) i(vbias_$d) i(v.xrf_{$d}.vsense) v(port_$d) v(vbat_$d) v(x{$d}.mid)
  if meas_tied_$d eq 0
    save v(x{$d}.gate_n) v(x{$d}.gate_p)
  end
end
foreach g $gates
  save v(x$g)
end

* Set the hold release
let meas_release = meas_cycles - 110
alter vmeas_release dc = $&meas_release

* Run the transient from the operating point
tran $&meas_step $&meas_padded 0 $&meas_step
let meas_points = length(time)
let meas_end = time[meas_points - 1]
let meas_good = meas_end ge meas_stop
if meas_good eq 0
  echo "measurement void: the transient stopped at $&meas_end s"
  quit 1
end
let meas_good = abs(v(meas_witness)[0] - 1) lt 1e-3
if meas_good eq 0
  echo "measurement void: the transient has no DC operating point"
  quit 1
end
foreach g $gates
  let meas_found = 0
  let meas_found = length(v(x$g))
  if meas_found ne meas_points
    echo "measurement void: x$g was not saved"
    quit 1
  end
end
foreach d $duts
  if meas_tied_$d eq 0
    let meas_found = 0
    let meas_found = length(v(x{$d}.gate_n)) + length(v(x{$d}.gate_p))
    if meas_found ne 2*meas_points
      echo "measurement void: DUT $d has no saved gate_n and gate_p, and tied does not list it"
      quit 1
    end
  end
end

* Weight each time step for the windows
* W2 is the last 100 cycles and W1 the 100 before. Each step's trapezoid is
* clipped to the window, so a window edge needs no time point of its own.
* The hold covers W1 up to its last 10 cycles and is down to 4% as W2 opens.
* The gate test needs W2 free, or it would read the hold. The drift test needs
* only that both windows follow the ramp and the fast settling of the match,
* CR and the cell current. A held W1 is fine for it, because the hold carries
* no current while a gate mean sits at its operating point, and a release that
* moved the cell current would add to the drift rather than hide it.
let meas_width = 100*meas_period
let meas_before = time[0, meas_points - 2]
let meas_after = time[1, meas_points - 1]
let meas_span = meas_after - meas_before
let meas_open = meas_end - meas_width
let meas_low = meas_before*(meas_before ge meas_open) + meas_open*(meas_before lt meas_open)
let meas_share = (meas_after - meas_low)*(meas_after gt meas_low)/meas_width
let meas_mix = (meas_low + meas_after - 2*meas_before)/(2*meas_span)
let meas_w2a = meas_share*(1 - meas_mix)
let meas_w2b = meas_share*meas_mix
let meas_open = meas_end - 2*meas_width
let meas_close = meas_end - meas_width
let meas_low = meas_before*(meas_before ge meas_open) + meas_open*(meas_before lt meas_open)
let meas_high = meas_after*(meas_after le meas_close) + meas_close*(meas_after gt meas_close)
let meas_share = (meas_high - meas_low)*(meas_high gt meas_low)/meas_width
let meas_mix = (meas_low + meas_high - 2*meas_before)/(2*meas_span)
let meas_w1a = meas_share*(1 - meas_mix)
let meas_w1b = meas_share*meas_mix
set meas_mean_w1 = "mean(meas_w1a*meas_wave[0, meas_points - 2] + meas_w1b*meas_wave[1, meas_points - 1])*(meas_points - 1)"
set meas_mean_w2 = "mean(meas_w2a*meas_wave[0, meas_points - 2] + meas_w2b*meas_wave[1, meas_points - 1])*(meas_points - 1)"
let meas_cos = cos(2*pi*meas_f0*time)
let meas_sin = sin(2*pi*meas_f0*time)

* Measure each DUT
* Figures of tag dut print bare (pce_pct), those of tag T with T before the
* unit (pce_T_pct). The vectors pce_pct_T, icell_ua_T, stress_v_T, the six
* pairs such as m2_gate_vbat_v_T, drift_pct_T and settled_T stay in the
* transient plot, settled or not, for figures of the deck's own.
foreach d $duts
  strcmp meas_same $d dut
  if $meas_same eq 0
    set meas_infix = ""
  else
    set meas_infix = _$d
  end

  * Check the saved vectors
  let meas_found = 0
  let meas_found = length(i(vcell_$d)) + length(i(vbias_$d)) + length(i(v.xrf_{$d}.vsense)) + length(v(port_$d)) + length(v(vbat_$d)) + length(v(x{$d}.mid))
  if meas_found ne 6*meas_points
    echo "measurement void: DUT $d lacks a saved net or current"
    quit 1
  end

  * Average the cell and bias currents
  let meas_vdd = meas_vbat_$d
  let meas_pavail = meas_emf_$d^2/400
  let meas_wave = i(vcell_$d)
  let meas_icell = $meas_mean_w2
  let meas_icell1 = $meas_mean_w1
  let meas_wave = i(vbias_$d)
  let meas_ibias = $meas_mean_w2

  * Take the fundamental at the port
  let meas_wave = v(port_$d)*meas_cos
  let meas_vre = 2*$meas_mean_w2
  let meas_wave = -v(port_$d)*meas_sin
  let meas_vim = 2*$meas_mean_w2
  let meas_wave = i(v.xrf_{$d}.vsense)*meas_cos
  let meas_ire = 2*$meas_mean_w2
  let meas_wave = -i(v.xrf_{$d}.vsense)*meas_sin
  let meas_iim = 2*$meas_mean_w2
  let meas_reflected = (meas_vre - 50*meas_ire)^2 + (meas_vim - 50*meas_iim)^2
  let meas_incident = (meas_vre + 50*meas_ire)^2 + (meas_vim + 50*meas_iim)^2

  * Find the device terminals
  * Every DUT reads its own gate nets, held or free, unless tied declares
  * its gates at mid.
  set meas_gate_n = x{$d}.gate_n
  set meas_gate_p = x{$d}.gate_p
  if meas_tied_$d eq 1
    set meas_gate_n = x{$d}.mid
    set meas_gate_p = x{$d}.mid
  end
  let meas_net_vss = 0*time
  let meas_net_vbat = v(vbat_$d)
  let meas_net_mid = v(x{$d}.mid)
  let meas_net_gate_n = v($meas_gate_n)
  let meas_net_gate_p = v($meas_gate_p)

  * Take the largest voltage across M1 and M2
  let meas_stress = 0
  foreach pair gate_p-meas_net_vss gate_p-meas_net_mid mid-meas_net_vss gate_n-meas_net_vbat gate_n-meas_net_mid mid-meas_net_vbat
    let meas_peak = vecmax(abs(meas_net_$pair))
    if meas_peak gt meas_stress
      let meas_stress = meas_peak
    end
  end
  let meas_gp_vss = vecmax(abs(meas_net_gate_p - meas_net_vss))
  let meas_gp_mid = vecmax(abs(meas_net_gate_p - meas_net_mid))
  let meas_mid_vss = vecmax(abs(meas_net_mid - meas_net_vss))
  let meas_gn_vbat = vecmax(abs(meas_net_gate_n - meas_net_vbat))
  let meas_gn_mid = vecmax(abs(meas_net_gate_n - meas_net_mid))
  let meas_mid_vbat = vecmax(abs(meas_net_mid - meas_net_vbat))
  let meas_below = vecmax(meas_net_vss - meas_net_mid)
  let meas_above = vecmax(meas_net_mid - meas_net_vbat)

  * Test the cell current for drift
  let meas_scale = abs(meas_icell)
  if meas_scale lt 0.05*meas_pavail/meas_vdd
    let meas_scale = 0.05*meas_pavail/meas_vdd
  end
  let meas_drift = 0
  if meas_scale gt 0
    let meas_drift = 100*abs(meas_icell - meas_icell1)/meas_scale
  end
  let meas_settled = meas_drift lt 0.5
  if meas_settled eq 0
    echo "DUT $d not settled: the cell current drifts $&meas_drift % between the last two windows"
  end

  * Test each gate against its operating point
  foreach g $gates
    strstr meas_dot $g {$d}.
    if $meas_dot eq 0
      strstr meas_dot $g .
      let meas_from = $meas_dot + 1
      strslice meas_net $g $&meas_from 100
      let meas_wave = v(x$g)
      let meas_offset_$meas_net = 1000*($meas_mean_w2 - meas_gop_$d$meas_net)
      let meas_good = abs(meas_offset_$meas_net) lt 2
      if meas_good eq 0
        let meas_settled = 0
        let meas_value = meas_offset_$meas_net
        echo "DUT $d not settled: x$g ends $&meas_value mV from its operating point"
      end
    end
  end

  * Print the figures
  let settled_$d = meas_settled
  let icell_ua_$d = 1e6*meas_icell
  let stress_v_$d = meas_stress
  let m1_gate_vss_v_$d = meas_gp_vss
  let m1_gate_mid_v_$d = meas_gp_mid
  let m1_mid_vss_v_$d = meas_mid_vss
  let m2_gate_vbat_v_$d = meas_gn_vbat
  let m2_gate_mid_v_$d = meas_gn_mid
  let m2_mid_vbat_v_$d = meas_mid_vbat
  let drift_pct_$d = meas_drift
  let pce_pct_$d = 0
  if meas_pavail gt 0
    let pce_pct_$d = 100*meas_vdd*meas_icell/meas_pavail
    let meas_s11 = 10*log10(meas_reflected/meas_incident + 1e-30)
  end
  if meas_settled eq 1
    if meas_pavail gt 0
      let meas_value = pce_pct_$d
      echo "pce{$meas_infix}_pct = $&meas_value"
      let meas_value = 1e6*meas_icell
      echo "icell{$meas_infix}_ua = $&meas_value"
      echo "s11{$meas_infix}_db = $&meas_s11"
      echo "stress{$meas_infix}_v = $&meas_stress"
      echo "m1_gate_vss{$meas_infix}_v = $&meas_gp_vss"
      echo "m1_gate_mid{$meas_infix}_v = $&meas_gp_mid"
      echo "m1_mid_vss{$meas_infix}_v = $&meas_mid_vss"
      echo "m2_gate_vbat{$meas_infix}_v = $&meas_gn_vbat"
      echo "m2_gate_mid{$meas_infix}_v = $&meas_gn_mid"
      echo "m2_mid_vbat{$meas_infix}_v = $&meas_mid_vbat"
      echo "mid_below_vss{$meas_infix}_v = $&meas_below"
      echo "mid_above_vbat{$meas_infix}_v = $&meas_above"
    else
      let meas_value = -1e9*meas_icell
      echo "drain{$meas_infix}_na = $&meas_value"
    end
    let meas_value = 1e9*meas_ibias
    echo "bias{$meas_infix}_na = $&meas_value"
    echo "drift{$meas_infix}_pct = $&meas_drift"
  else
    if meas_pavail gt 0
      echo "pce{$meas_infix}_pct = nan"
      echo "icell{$meas_infix}_ua = nan"
      echo "s11{$meas_infix}_db = nan"
      echo "stress{$meas_infix}_v = nan"
      echo "mid_below_vss{$meas_infix}_v = nan"
      echo "mid_above_vbat{$meas_infix}_v = nan"
    else
      echo "drain{$meas_infix}_na = nan"
    end
    echo "bias{$meas_infix}_na = nan"
    echo "drift{$meas_infix}_pct = nan"
  end
  foreach g $gates
    strstr meas_dot $g {$d}.
    if $meas_dot eq 0
      strstr meas_dot $g .
      let meas_from = $meas_dot + 1
      strslice meas_net $g $&meas_from 100
      if meas_settled eq 1
        let meas_value = meas_offset_$meas_net
        echo "{$meas_net}_offset{$meas_infix}_mv = $&meas_value"
      else
        echo "{$meas_net}_offset{$meas_infix}_mv = nan"
      end
    end
  end
end

.endc
