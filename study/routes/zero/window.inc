* Route 0 last window figures
.control

* Print the last window's figures, settled or not
* The measurement prints nan for a run whose cell current drifts, and a loop
* that jitters near zero charge drifts by more than its 0.5 %.
echo "window_icell_ua = $&icell_ua_dut"
echo "window_pce_pct = $&pce_pct_dut"
echo "window_stress_v = $&stress_v_dut"
echo "window_settled = $&settled_dut"
.endc
