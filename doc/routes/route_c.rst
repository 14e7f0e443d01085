Route C: thick-oxide rectifier devices
======================================

Route C replaces M1 (pfet_01v8_lvt 450/0.48 um) and M2 (nfet_01v8_lvt
90/0.25 um) by sky130_fd_pr__pfet_g5v0d10v5 and
sky130_fd_pr__nfet_g5v0d10v5 at L 0.5 um, with the gate bias divider and
the gate feeds as drawn. Its first deciding figure is the net cell charge at
ss_cold, -8 dBm into a 1.2 V cell after a retune of L1. Route C misses it:
the best retuned point charges the cell by 0.009 uA at ss_cold and
discharges it at tt and ff_hot. Every figure below comes from the schematic
core of this folder, none from an extracted layout.

Device strength
---------------

The kit's thresholds at L 0.5 um are 0.80 / 0.89 V (nfet_g5v0d10v5) and
-1.00 / -1.10 V (pfet_g5v0d10v5) at tt / ss. study/routes/c/devices.sp
compares each thick device with the present one at equal width, at ss and
0 C, with drain and body 100 mV from the source as in conduction::

   ngspice -b study/routes/c/devices.sp

.. csv-table::
   :header: "Device", "Gate drive (V)", "Present device (uA)", "Thick oxide, same W (uA)", "Thin over thick"

   "M2, W 90 um", "0.55", "31.8", "0.050", "640"
   "M2, W 90 um", "0.90", "2533", "54.5", "46"
   "M2, W 90 um", "1.60", "9400", "2226", "4.2"
   "M1, W 450 um", "0.55", "80.8", "0.0014", "59,000"
   "M1, W 450 um", "1.05", "2885", "81.1", "36"
   "M1, W 450 um", "1.60", "6806", "2199", "3.1"

The equal-strength widths of the plan (about 500 um of M2 and 1,400 um of
M1) hold only in strong inversion. At -8 dBm the present devices conduct
with about 0.4 to 0.55 V of gate drive, where the thick devices carry the
same current only with 0.33 V (M2) and 0.50 V (M1) more drive. In weak
inversion a doubling of width saves only about 20 mV of drive and doubles
the gate capacitance, so the sizing at ss_cold, -8 dBm favours narrow
devices and more gate gain. The extra drive must come from a larger gate
swing, and each gate feed loads its gate with about 15 uS whatever the
device, so the feed loss grows with the square of that swing. The hand
estimate needs a gate amplitude near 2.4 times rf (today about 1.35), which
puts about 20 points of the available power into the two feeds alone at
-8 dBm.

Three sizings were run, all at L 0.5 um in fingers of 10 um:

.. csv-table::
   :header: "Sizing", "M1 pfet_g5v0d10v5", "M2 nfet_g5v0d10v5", "CBP", "CBN"

   "a", "1400 um, 140 fingers", "500 um, 50 fingers", "28 x 28 um", "18 x 18 um"
   "b", "450 um, 45 fingers", "180 um, 18 fingers", "28 x 28 um", "18 x 18 um"
   "c", "240 um, 24 fingers", "100 um, 10 fingers", "28 x 28 um", "18 x 18 um"
   "d", "240 um, 24 fingers", "100 um, 10 fingers", "40 x 40 um", "30 x 30 um"

Sizing a is the plan's equal-strength estimate, b keeps M1's present width,
and c and d follow the weak-inversion argument, d with larger gate coupling
so that more of the grf swing reaches each gate.

Schematic core
--------------

The core runs from rectifier_core_thick.spice, a copy of the xschem netlist
with the new devices. Every size is a subcircuit parameter, passed down from
pce.sp through harvester.spice, so that ``--at`` sets it. Each MOS keeps its
ad, as, pd and ps. The xschem netlist of the drawn core carries no wiring,
so the copy adds the pin-to-pin capacitance of the extracted present core as
ideal capacitors. The MIM terms follow each capacitor (4.4% above the kit's
value, plus 12 aF/um2 of bottom plate on rf and grf), and the well and gate
wiring terms scale with each device's footprint W (L + 0.29 um) and finger
count. The well junction cards in harvester.spice scale with the same
footprint and keep cjo=0, because the wiring terms carry the well
capacitance. L1 (lmatch.spice) and L2 (harvester.spice) are parameters too.
rectifier_core_thin.spice holds the present devices in the same frame.

To check the frame, run the present devices with L1 at 30.5 nH::

   signoff sim study/routes/c/harvester.toml pce -D core=thin --corner ss_cold --at pin_dbm=-8 --at vdd=1.2 --at m1_w=450 --at m1_l=0.48 --at m1_nf=45 --at m2_w=90 --at m2_l=0.25 --at m2_nf=9 --samples 0 -j 1 --out build/routes/c/thin_l30p5

It reads 3.87 uA, 2.93% and -2.76 dB, against 4.4 uA for the extracted
core, so the estimated wiring brings the schematic within about 0.5 uA of
the drawn core at this point.

Retune at ss_cold, -8 dBm, 1.2 V
--------------------------------

study/routes/c/points.py runs named points, two at a time, and appends
their figures to build/routes/c/points.csv. Each point is one run of::

   signoff sim study/routes/c/harvester.toml pce --corner ss_cold --at pin_dbm=-8 --at vdd=1.2 --at SIZE=VALUE ... --at l1=L1 --at l2=L2 --samples 0 -j 1 --out build/routes/c/NAME

for example ``python3 study/routes/c/points.py "d_l2_36_l1_20:m1_w=240,m1_nf=24,m2_w=100,m2_nf=10,cbp_side=40,cbn_side=30,l2=36e-9,l1=20e-9"``.
The commands of sizing a and of the first four points of sizing b gave no
pin_dbm and vdd, so signoff ran each of its five row points at ss_cold
(-8 dBm into 1.2 V, 0 and 5 dBm into 1.2 and 1.5 V). The table gives their
-8 dBm runs only. Stress is what the bench prints, the largest voltage
across two terminals of M1 or M2, now thick-oxide devices.

.. csv-table::
   :header: "Run", "Sizing", "L2 (nH)", "L1 (nH)", "Net charge (uA)", "PCE (%)", "S11 (dB)", "Stress (V)"

   "thick_a_l30p5", "a", "23", "30.5", "-0.070", "-0.05", "-0.41", "0.799"
   "a_l26", "a", "23", "26", "-0.071", "-0.05", "-0.54", "0.811"
   "a_l22", "a", "23", "22", "-0.071", "-0.05", "-0.73", "0.828"
   "a_l16", "a", "23", "16", "-0.071", "-0.05", "-1.23", "0.912"
   "a_l12", "a", "23", "12", "-0.072", "-0.05", "-1.86", "0.987"
   "b_l2_23_l1_30p5", "b", "23", "30.5", "-0.063", "-0.05", "-1.55", "1.373"
   "b_l2_23_l1_27", "b", "23", "27", "-0.071", "-0.05", "-1.97", "1.484"
   "b_l2_23_l1_24", "b", "23", "24", "-0.066", "-0.05", "-1.98", "1.514"
   "b_l2_23_l1_21", "b", "23", "21", "-0.065", "-0.05", "-1.59", "1.460"
   "b_l2_23_l1_18", "b", "23", "18", "-0.062", "-0.05", "-1.09", "1.354"
   "b_l2_20_l1_24", "b", "20", "24", "-0.057", "-0.04", "-1.68", "1.463"
   "b_l2_26_l1_30p5", "b", "26", "30.5", "-0.072", "-0.05", "-1.39", "1.326"
   "b_l2_26_l1_27", "b", "26", "27", "-0.063", "-0.05", "-1.90", "1.456"
   "b_l2_28_l1_27", "b", "28", "27", "-0.071", "-0.05", "-1.79", "1.419"
   "b_l2_30_l1_27", "b", "30", "27", "-0.071", "-0.05", "-1.63", "1.369"
   "b_l2_30_l1_20", "b", "30", "20", "-0.051", "-0.04", "-2.73", "1.585"
   "b_l2_30_l1_14", "b", "30", "14", "-0.066", "-0.05", "-1.88", "1.490"
   "b_l2_32_l1_27", "b", "32", "27", "-0.071", "-0.05", "-1.45", "1.308"
   "b_l2_34_l1_27", "b", "34", "27", "-0.071", "-0.05", "-1.27", "1.244"
   "b_l2_34_l1_20", "b", "34", "20", "-0.071", "-0.05", "-2.59", "1.482"
   "b_l2_34_l1_14", "b", "34", "14", "-0.117", "-0.09", "-4.22", "1.625"
   "c_l2_34_l1_20", "c", "34", "20", "-0.043", "-0.03", "-1.32", "1.540"
   "c_l2_34_l1_14", "c", "34", "14", "-0.069", "-0.05", "-0.59", "1.289"
   "c_l2_40_l1_28", "c", "40", "28", "-0.048", "-0.04", "-2.83", "1.759"
   "c_l2_40_l1_24", "c", "40", "24", "-0.104", "-0.08", "-3.80", "1.878"
   "c_l2_40_l1_20", "c", "40", "20", "-0.081", "-0.06", "-3.62", "1.856"
   "c_l2_40_l1_14", "c", "40", "14", "-0.066", "-0.05", "-1.48", "1.573"
   "c_l2_44_l1_24", "c", "44", "24", "-0.434", "-0.33", "-3.13", "1.756"
   "c_l2_44_l1_20", "c", "44", "20", "-2.987", "-2.26", "-4.57", "1.895"
   "d_l2_34_l1_20", "d", "34", "20", "0.004", "0.00", "-2.20", "1.750"
   "d_l2_34_l1_17", "d", "34", "17", "-0.053", "-0.04", "-1.44", "1.596"
   "d_l2_36_l1_24", "d", "36", "24", "-0.018", "-0.01", "-3.61", "1.906"
   "d_l2_36_l1_20", "d", "36", "20", "0.009", "0.01", "-3.27", "1.868"
   "d_l2_36_l1_17", "d", "36", "17", "-0.032", "-0.02", "-2.12", "1.727"
   "d_l2_38_l1_20", "d", "38", "20", "-0.870", "-0.66", "-4.27", "1.933"
   "d_l2_40_l1_24", "d", "40", "24", "-0.445", "-0.34", "-3.07", "1.798"
   "d_l2_40_l1_20", "d", "40", "20", "-2.972", "-2.25", "-4.40", "1.934"

A net charge near -0.07 uA is the divider's own 70 nA: the devices then
carry no current. The match never gets better than -4.6 dB. With the wide
devices of sizing a, mid stays between 0.59 and 0.88 V, so rf hardly swings
and neither device conducts. The narrower sizings lift the largest
gate-to-mid voltage to 0.8 to 1.1 V only with L2 at 34 to 40 nH, close to
the resonance of the gate branch. There the branch loads rf, mid clears vbat
by 0.16 V at most and stays at least 0.09 V above vss. Further toward
resonance (sizing d at 38 and 40 nH, sizing c at 44 nH) the cell discharges
by up to 3 uA, far more than the divider draws.

Best point at the other points
------------------------------

Run d_l2_36_l1_20 (M1 240/0.5 um, M2 100/0.5 um, CBP 40 um, CBN 30 um,
L2 36 nH, L1 20 nH) was also run at the other corners of the -8 dBm row
and at the points of step 3, one run each, with the same command and
``--corner`` and ``--at`` changed.

.. csv-table::
   :header: "Run", "Point", "Net charge (uA)", "PCE (%)", "S11 (dB)", "Stress (V)"

   "d_l2_36_l1_20", "ss_cold, -8 dBm, 1.2 V", "0.009", "0.01", "-3.27", "1.868"
   "best_tt_m8", "tt, -8 dBm, 1.2 V", "-0.459", "-0.35", "-3.12", "1.859"
   "best_ff_hot_m8", "ff_hot, -8 dBm, 1.2 V", "-2.691", "-2.04", "-2.74", "1.855"
   "best_tt_0", "tt, 0 dBm, 1.2 V", "374.3", "44.9", "-9.83", "2.761"
   "best_ss_cold_0", "ss_cold, 0 dBm, 1.2 V", "367.6", "44.1", "-9.91", "2.812"
   "best_ss_cold_5_1p5", "ss_cold, 5 dBm, 1.5 V", "826.7", "39.2", "-6.41", "3.938"

The stress figure covers the six terminal pairs of M1 and M2 only. With
both devices thick-oxide, no 1.8 V MOS is left in the harvester (the rest
of the core and the match are MIM capacitors, poly resistors and coils), so
the 3.938 V at 5 dBm into 1.5 V is M2's gate to vbat on a 5 V gate device,
and the stress_5dbm row as worded would cover no device.

Verdict
-------

Route C misses its first deciding figure. The best charge at ss_cold,
-8 dBm into 1.2 V is 0.009 uA on the schematic, against the aim of 5 uA and
today's 4.4 uA on the extracted core, and the same tuning discharges the
cell at tt (-0.46 uA) and ff_hot (-2.69 uA), so charge_m8dbm fails at two
corners. The cause is the threshold: at -8 dBm the gates need 0.33 to
0.50 V more drive beyond each rail, a static drive gets it only from more
gate gain, and both the feed loss and the L2 loss grow with the square of
that swing while the gate branch near resonance takes the match away. The
0 dBm figures (PCE 44.9% at tt and 44.1% at ss_cold, S11 near -9.9 dB) show
that the thick devices rectify well once rf is large, but they do not rescue
the route.

Not run: an extracted confirmation (the thick devices are not drawn),
the idle bench and its RF-off drain, the diode and model benches, the
crossings, and a free-gate run. Step 3 was run for information although
step 2 had already decided the route.

Cost: 76 runs of the pce bench in 44 commands, at most two at a time,
about 12 minutes of core time and 7 minutes of wall time, plus three runs
of devices.sp of a few seconds each. Run thick_a_l30p5 was made twice, once
before the sizes became subcircuit parameters, with the same figures.
