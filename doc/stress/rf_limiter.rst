Stress attempt: rf limiter alone
================================

This attempt bounds the 5 dBm row with an rf limiter: a linear shunt at rf,
behind a MIM DC block, whose conductance follows the largest terminal pair
of M1 and M2. It cuts the input in phase, so the gates keep their gain and
phase against mid, and the pair falls with rf. The control is ideal: it
reads the pairs without load, detects their peak within a cycle and smooths
it over two cycles. It is the nearest of the four routes of the route study
(doc/studies.rst, Routes to the 5 dBm row), and the figures bound what any
limiter of its kind can do.

The figures hold only for the revised core at M1 L 0.48 um, with the design
files as at commit 8f882a6: L1 of 30.5 nH, L2 of 23 nH, M1 pfet_01v8_lvt of
450/0.48 um in 45 fingers, M2 nfet_01v8_lvt of 90/0.25 um in 9 fingers, CBP
of 28 x 28 um and CBN of 18 x 18 um MIM, CR of 3 pF, and taps 8.9% of vbias
apart. The core is simulated extracted (capacitance only), and the limiter
is a set of schematic parts on its pins.

Change
------

study/routes/zero/ideal.sp adds the control (study/routes/zero/control.inc)
to the pins bench. The shunt's conductance is ``gain`` times the smoothed
pair above ``vset``, 0.1 S/V, because 0.3 S/V and more oscillated. Its
command is::

   python3 study/routes/zero/route.py --bench ideal --out build/routes/zero/p188 --set vset=1.88 --set gain=0.1

and the same with ``--set vset=1.95``. Each runs 14 extracted pce runs at
ss_cold and ff_hot, 80 to 150 s each.

Figures
-------

Extracted core, ideal control, one run a point (the full tables are in
doc/studies.rst, Routes to the 5 dBm row). Stress is the largest pair over
the whole run from RF turn-on; charge and PCE are the last window's.

.. csv-table::
   :header: "Point", "Set point 1.88 V: stress (V)", "charge (uA)", "Set point 1.95 V: stress (V)", "charge (uA)"

   "ss_cold, 5 dBm, 1.5 V", "1.958", "0.97", "2.013", "6.40"
   "ff_hot, 5 dBm, 1.5 V", "1.947", "20.78", "2.003", "81.66"
   "ss_cold, 5 dBm, 1.2 V", "1.918", "313.24", "1.980", "476.44"
   "ff_hot, 5 dBm, 1.2 V", "1.905", "619.13", "1.968", "818.10"
   "ss_cold, step 2 to 5 dBm, 1.5 V", "2.114", "0.93", "2.143", "6.98"
   "ff_hot, step 2 to 5 dBm, 1.5 V", "2.008", "24.05", "2.074", "83.96"

PCE at 0 dBm into a 1.2 V cell at ss_cold reads 29.6% with the 1.88 V set
point and 50.2% with 1.95 V, against the 40% row. The best figure of the
attempt is therefore 1.958 V at ss_cold, 5 dBm into 1.5 V, which holds only
with a set point that fails pce_0dbm, and no set point holds a 3 dB step.

Why it misses
-------------

The set point must lie above the pair that a 1.2 V cell sees at 0 dBm
(1.946 V at ss_cold), or the limiter takes the power that the PCE row
needs, and the run's largest pair must stay at or below 1.98 V, so the
set point plus the proportional offset and the loop's overshoot must fit in
34 mV. The overshoot on the ramp is 15 to 20 mV and on a 3 dB step 60 to
150 mV. A real control would add its threshold's error, and the best
on-chip threshold of the kit (the difference of two device thresholds)
spreads by about 170 mV at that level over the corners and 0 to 70 C.

Two variants of the same control were read as well (doc/studies.rst). Gated
by input power at 2.5 dBm, the limiter leaves a 1.5 V cell at 2.2 to 2.3 V
on the ramp before it engages. With a set point that follows the cell
(1.95 V at 1.2 V, 1.88 V at 1.5 V) every static pair holds, the worst at
1.980 V at ss_cold, 5 dBm into 1.2 V, but the 3 dB steps reach 2.033 and
2.079 V, and the charge at ss_cold, 0 dBm into 1.5 V is about zero (an
unsettled run, -0.04 uA in its last window).
