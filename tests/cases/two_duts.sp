* Two DUTs in one transient, the second unsettled
* expect: s11_db = -6.0206 +- 0.005
* expect: icell_ua = 100 +- 0.001
* expect: pce_pct = 12 +- 0.0005
* expect: s11_ref_db = nan
* expect: pce_ref_pct = nan
* expect: drift_ref_pct = nan
* expect: gain_pts = nan
* expect: says DUT ref not settled
.param pin_dbm=0 vdd=1.2

.subckt steady port vbat vbias vss
rport port vss 150
rmid mid vss 1k
icharge vss vbat 100u
.ends steady

.subckt drifting port vbat vbias vss
rport port vss 20
rmid mid vss 1k
bcharge vss vbat i=100u*(1+1e-4*time*915e6)
.ends drifting

.control
set duts = ( dut ref )
set tied = ( dut ref )
set cycles = 300
.endc
.include ../../bench/measure.inc

xdut port_dut vbat_dut bias_dut 0 steady
xrf_dut port_dut rf_source dbm={pin_dbm}
vcell_dut vbat_dut 0 {vdd}
vbias_dut vbat_dut bias_dut 0

xref port_ref vbat_ref bias_ref 0 drifting
xrf_ref port_ref rf_source dbm={pin_dbm}
vcell_ref vbat_ref 0 {vdd}
vbias_ref vbat_ref bias_ref 0

.control
if (settled_dut eq 1) & (settled_ref eq 1)
  let gain = pce_pct_dut - pce_pct_ref
  echo "gain_pts = $&gain"
else
  echo "gain_pts = nan"
end
.endc
.end
