Route A: gate compression by the RF
===================================

Route A lowers each gate's blocking excursion as the input power rises. A
thick-oxide MOS varactor is placed in series with each DC-block capacitor,
between grf and the capacitor's bottom plate, so the gate drive passes
through the varactor and then the MIM. A control voltage biases the middle
node between them through a high poly resistor. Lowering the varactor's
capacitance lowers the gate branch's coupling and so the gate gain, in phase
with the RF. The same control opens an rf shunt when the varactors reach the
end of their range. In this first cut the control is ideal, so the figures
bound the route rather than rate a circuit.

The figures hold for the revised core at M1 L 0.48 um (L1 30.5 nH, L2 23 nH,
M1 450/0.48 um in 45 fingers, M2 90/0.25 um in 9 fingers, CBP 28 um and CBN
18 um MIM, CR 3 pF, divider RA/RB/RC 7200/1400/7200 um of res_high_po_0p35),
with the design files as at commit 8f882a6. The core is simulated extracted
(capacitance only) from a patched copy of build/extracted/rectifier_core.spice,
and every part of the route is a schematic element added to that copy or to
the bench.

Circuit
-------

study/routes/a/patch_core.py copies the extracted core to
build/routes/a/rectifier_core_a.spice and renames it rectifier_core_a, with
two more pins, ctl_n and ctl_p. It moves the bottom plates of CBN (X211) and
CBP (X102), and their extracted plate-to-plate capacitors (Cw0 and Cw10),
from grf onto the middle nodes block_n and block_p, doubles both MIMs and
adds the parts below. The free bench instantiates only the patched copy, so
signoff extracts no core in its runs. study/routes/a/run.py therefore
compares the copied netlist with the newest extraction that another bench
made after the last ``make layout``, and the two were equal for every run
below.

.. list-table::
   :header-rows: 1

   * - Part
     - Device
     - Connection
   * - DC block, n side
     - cap_mim_m3_1, 25.55 x 25.55 um (1.31 pF, CBN doubled)
     - top plate gate_n, bottom plate block_n
   * - varactor, n side
     - nfet_g5v0d10v5, W 60 um, L 8 um
     - gate block_n, source, drain and body grf
   * - bias, n side
     - res_high_po_0p35, L 17.5 um (20 kohm at ss_cold)
     - ctl_n to block_n
   * - DC block, p side
     - cap_mim_m3_1, 39.66 x 39.66 um (3.17 pF, CBP doubled, an array
       when drawn)
     - top plate gate_p, bottom plate block_p
   * - varactor, p side
     - nfet_g5v0d10v5, W 140 um, L 8 um
     - gate block_p, source, drain and body grf
   * - varactor wells
     - isolated p-wells on grf over a deep n-well at vbat, one junction
       card each (the kit's p-well js and jsw, cjo of 0)
     - grf to vbat

Each DC block is doubled and each varactor is sized to about the same
capacitance at its idle bias, so at idle the series pair equals the drawn
CBN or CBP. The varactor's gate sits on the middle node because that node
carries no junction. Its body sits on grf, whose DC level is the port's, so
the control voltage is the varactor's own DC bias. The p-wells on grf stay
below the deep n-well at vbat as long as grf stays under vbat plus a diode
drop.

An AC sweep of one 20 x 8 um device at ss, 0 C (with the source, drain and
body tied, ``cd study/routes/a && ngspice -b cv.sp``) gives its C-V at 915 MHz.

.. list-table::
   :header-rows: 1

   * - Gate to body (V)
     - -1.25
     - -0.5
     - 0
     - 0.5
     - 1.0
   * - Capacitance (fF per 160 um2)
     - 444
     - 296
     - 212
     - 338
     - 451

The n side idles in accumulation and compresses by rising toward 0 V, and the
p side idles in inversion and compresses by falling toward 0 V. The
capacitance ratio over that range is about 2.1, so the series pair can fall
to about 0.62 of its idle value.

The bias steps move the gates. A control step reaches the gate through the
DC block, in the ratio of the block to the block plus the gate's other
capacitance, and then decays over the gate time constant. The n side is
chosen to compress by a rising bias and the p side by a falling one, so each
step moves its gate's mean away from the failing pair (gate_n up, away from
the M2 gate to vbat pair, and gate_p down, away from the M1 gate to vss
pair).

Control law
-----------

The control is a set of behavioural sources in study/routes/a/free.sp. It
reads the six terminal pairs of M1 and M2 directly, loads no node and takes
no power, so it is ideal on every count. A real control would sense at grf
and be powered from the RF or the cell.

.. list-table::
   :header-rows: 1

   * - Stage
     - Law
     - Value
   * - worst pair
     - largest of the six pair voltages, at every time step
     - gate_n to vbat, gate_p to vss, either gate to mid, mid to vss and vbat
   * - peak
     - follows the worst pair up with a time constant, and decays toward 0 V
     - attack 0.1 cycle, release 1,000 cycles
   * - drive
     - (peak - onset) / span, clipped to 0 to 1
     - onset 1.86 V, span 0.08 V
   * - varactor biases
     - move from idle to end as the drive goes from 0 to 0.5
     - ctl_n from -1.25 to -0.1 V, ctl_p from 1.0 to 0.1 V
   * - rf shunt
     - conductance rises from 0 as the drive goes from 0.5 to 1
     - up to 10 mS, behind a 100 x 100 um MIM block from rf to vss

The drive is 0.5 at a peak of 1.90 V and 1 at 1.94 V. The bias resistor and
the middle node's capacitance filter each bias step, with an estimated time
constant of about 30 cycles on the n side and 80 cycles on the p side. That
keeps the middle nodes quiet at RF, but the varactors follow the control
more slowly than two cycles. The shunt follows the drive at once, so it
takes the fast part of the attack.

Gate time constant
------------------

The gate time constant is read from an AC sweep of each gate's impedance
with the RF off, at ss_cold and a 1.5 V cell, as 1 / (2 pi f) at the
frequency where the impedance falls to 0.707 of its DC value (6.49 Mohm on
both gates). The present core's figures come from study/routes/a/tau.sp,
a bench of the route's configuration::

   signoff sim study/routes/a/harvester.toml tau --corner ss_cold,tt --at vdd=1.5 --samples 0 -j 2 --out build/routes/a/tau

which also reads 8,870 (gate_n) and 12,540 cycles (gate_p) at tt. The
patched core's figures come from one-off copies of that deck with the
patched core in place, which are not kept.

.. list-table::
   :header-rows: 1

   * - Core
     - gate_n (cycles)
     - gate_p (cycles)
   * - present, extracted
     - 11,700
     - 17,200
   * - route A, patched extracted copy at idle bias
     - 19,800
     - 29,300

The doubled DC blocks add to each gate's capacitance to AC ground, because
the middle node is held by the 20 kohm bias resistor, so the time constants
rise by about 1.7 times. Five time constants of gate_p are 147,000 cycles.
That is more than the 100,000 cycles that bench/measure.inc accepts, and at
the 125 s per 1,000 cycles measured on this bench it would take about five
hours of one core. The free-gate run was therefore kept to 26,000 cycles, the
longest count that fits in about 60 minutes of one core. It covers 1.3 time
constants of gate_n and 0.9 of gate_p.

Running the study
-----------------

You run the study with ::

  python3 study/routes/a/run.py ss_cold_5dbm_1p5v ss_cold_5dbm_1p5v_end_bias

which writes the patched core and then runs, one at a time, ::

  signoff sim study/routes/a/harvester.toml free --corner ss_cold --at pin_dbm=5 --at vdd=1.5 --samples 0 -j 1 --out build/routes/a/ss_cold_5dbm_1p5v
  signoff sim study/routes/a/harvester.toml free --corner ss_cold --at pin_dbm=5 --at vdd=1.5 --at cycles=1000 --at n_idle=-0.1 --at p_idle=0.1 --samples 0 -j 1 --out build/routes/a/ss_cold_5dbm_1p5v_end_bias

``--report`` reads runs already made. The free bench (study/routes/a/free.sp)
is bench/pce.sp with no gate listed in ``gates``, so neither gate is held,
and with the patched core, the control and a trace of the run in twenty
parts. Its cycle count is 26,000 in the deck. The bench prints its own
figures whether or not the run passes the measurement's drift test, and the
stress pairs read the real gate nets. A third run, ``check_300``, is the same
deck at 300 cycles and served only to check the deck.

The end-bias run starts with both varactor biases already at their end
values, so its operating point puts each gate at its tap with the
compression in place. It reads in 1,000 cycles the state that the free run
approaches once its gate means have settled.

Results
-------

All runs at ss_cold, 5 dBm, 1.5 V cell, on the patched extracted core with
the ideal control. Stress is the worst pair over the whole run from RF
turn-on, the other figures are the means of the last 100 cycles, and the
gate offsets are from each gate's operating point (tapn 0.816 V, tapp
0.684 V).

.. list-table::
   :header-rows: 1

   * - Run
     - Cycles
     - Stress (V)
     - Pair
     - Net charge (uA)
     - S11 (dB)
     - gate_n mean (V)
     - gate_p mean (V)
     - Drive
     - Core time (min)
   * - check_300
     - 300
     - 1.929
     - M2 gate to vbat
     - 629
     - -3.82
     - 1.279 (+462 mV)
     - 0.343 (-341 mV)
     - 0.24
     - 0.7
   * - ss_cold_5dbm_1p5v (free gates)
     - 26,000
     - 1.960
     - M2 gate to vbat
     - -0.09
     - -4.41
     - 0.721 (-95 mV)
     - 0.501 (-182 mV)
     - 0.79
     - 53.1
   * - ss_cold_5dbm_1p5v_end_bias
     - 1,000
     - 1.965
     - M2 gate to vbat
     - 1.0
     - -4.75
     - 0.820 (+3 mV)
     - 0.693 (+10 mV)
     - 0.77
     - 1.3

The free run in twenty parts. Stress is the worst pair within each part, the
other figures are the means of the part's last 100 cycles.

.. csv-table::
   :header: "Cycle", "Stress (V)", "Net charge (uA)", "gate_n offset (mV)", "gate_p offset (mV)", "Drive", "ctl_n (V)", "ctl_p (V)"

   "1,300", "1.929", "688", "421", "-345", "0.27", "-0.64", "0.52"
   "2,600", "1.896", "696", "413", "-381", "0.32", "-0.52", "0.43"
   "3,900", "1.899", "700", "404", "-415", "0.37", "-0.40", "0.34"
   "5,200", "1.904", "710", "385", "-440", "0.42", "-0.29", "0.25"
   "6,500", "1.907", "727", "357", "-456", "0.46", "-0.20", "0.18"
   "7,800", "1.917", "726", "329", "-468", "0.50", "-0.11", "0.11"
   "9,100", "1.933", "696", "243", "-436", "0.54", "-0.10", "0.10"
   "10,400", "1.935", "554", "168", "-400", "0.58", "-0.10", "0.10"
   "11,700", "1.940", "344", "108", "-367", "0.63", "-0.10", "0.10"
   "13,000", "1.941", "166", "60", "-336", "0.67", "-0.10", "0.10"
   "14,300", "1.946", "37", "22", "-311", "0.72", "-0.10", "0.10"
   "15,600", "1.949", "6.5", "-9", "-290", "0.74", "-0.10", "0.10"
   "16,900", "1.954", "1.5", "-33", "-272", "0.76", "-0.10", "0.10"
   "18,200", "1.956", "0.32", "-52", "-256", "0.77", "-0.10", "0.10"
   "19,500", "1.957", "-0.06", "-66", "-240", "0.78", "-0.10", "0.10"
   "20,800", "1.958", "-0.01", "-77", "-227", "0.79", "-0.10", "0.10"
   "22,100", "1.958", "-0.05", "-85", "-214", "0.78", "-0.10", "0.10"
   "23,400", "1.958", "-0.01", "-90", "-202", "0.79", "-0.10", "0.10"
   "24,700", "1.959", "-0.12", "-93", "-191", "0.78", "-0.10", "0.10"
   "26,000", "1.960", "-0.06", "-95", "-182", "0.79", "-0.10", "0.10"

Verdict
-------

Route A misses at its first deciding figure. The stress stays at or below
1.98 V over the whole free-gate run (1.960 V, M2 gate to vbat), but the cell
stops charging. From cycle 19,500 to the end of the run the net charge reads
-0.12 to -0.01 uA, with the shunt carrying the limiting. As the route says,
the study stops here, and ff_hot and the 3 dB step were not run.

The trace shows why. Each bias step lands on its gate (0.83 of the step on
gate_n and 0.78 on gate_p in check_300), so for the first 8,000 cycles the
compression is mostly a shift of both gate means away from the failing
pairs, and the cell charges at about 700 uA. That shift is not held. Once
both varactors reach their end bias near cycle 7,800, the gate means decay
back toward their taps, the worst pair rises, and the control opens the
shunt until the charge is gone. gate_n passes its tap near cycle 15,000 and
ends 95 mV below it, because gate_p's offset reaches gate_n through the
divider, and both gates were still moving at the end of the run.

The end-bias run reads the settled state. With the gates at their taps and
the varactors at full compression, the shunt holds the worst pair at
1.965 V and the cell charges 1.0 uA. The limiter alone on the same core
charges 4.6 uA at 1.957 V (doc/studies.rst, Limiter set point, 167.2 ohm,
``make limiter-setpoint``, extracted), so the compression by the varactors
costs charge rather than adding window. The likely cause is that a lower
gate gain lowers the blocking excursion and the conducting drive together
while the gate mean is pinned at its tap, so both devices conduct with
larger drops and the cell charges less at the same stress. No run here
separates the drops.

Not run
-------

- Five gate time constants. The free run is 26,000 cycles, 1.3 time
  constants of gate_n and 0.9 of gate_p (see Gate time constant).
- ff_hot at 5 dBm, 1.5 V, and the 3 dB step in input power, because the
  route missed at ss_cold.
- Any other locked row (pce_0dbm, the charge rows at 0 dBm and -8 dBm,
  s11_0dbm, drain_rf_off, stress_0dbm) with the route's parts in place.
- A real control (detector, reference and supply) and a real shunt. Both
  are ideal here, so a real circuit would do no better than these figures.

Limits of the model
-------------------

- The extracted bottom-plate capacitance of CBN and CBP stays on grf in the
  patched copy, and the doubled MIMs keep the drawn plates' parasitics.
- The varactor p-wells' junction capacitance to the deep n-well is left out
  (cjo of 0). The deep n-well's junction to the substrate is not carried.
- The varactors' channel and well resistance at 915 MHz is only what the
  kit's model carries for a single 8 um finger.
