Full linearity on the probe model
=================================

The transistor benches read the sensor at the 16 master-curve temperatures only, so the full
linearity record runs the conversion logic (rtl/cacrel_logic.sv) with the real-number probe model
in Icarus instead. Each corner's model (model/params_typical.svh, params_slow_cold.svh and
params_fast_hot.svh) is trimmed at 30 °C and 1.20 V to the setting nearest 1.1 MHz in ln f, and
the logic then calibrates itself over eight windows there, as a system would. After that the
testbench converts one window of dmax = 256 at every 0.5 °C from −20 to 85 °C at 1.08, 1.20 and
1.32 V, which is 211 temperatures by three supplies, or 633 codes a corner. The testbench is the
logic bench's own (its linearity run), and every window is judged line by line against the
conversion arithmetic, as in the logic bench.

For each point data/linearity.csv holds the model's frequency, N and D, the RTL's code, the code
that the Python arithmetic gives for the same counts, the reading (−20 + code · 7/16 °C) and its
error against the model's temperature. It also holds the exact error, which is the model's
frequency ratio to its trim point read on the master curve's line with no counting or rounding.
doc/linearity.png draws the code error of each supply and the exact error at 1.20 V, one panel a
corner, with the ±2.5 °C budget.

Run
---

``make linearity`` (``python3 -m cacrel.linearity``, then scripts/datasheet_plots.py) at commit
2e308bf on Fri Dec 25 19:25:29 UTC 2026 took 12.6 s of wall time (Icarus on one core). The model
parameters are those of ``make model-params`` at commit b93b734.

.. list-table:: Worst error over −20 to 85 °C
   :header-rows: 1

   * - Corner
     - Supply
     - Code error
     - Exact error
     - RTL against the arithmetic
   * - typical
     - 1.08 V
     - −0.625 °C at −1.0 °C
     - −0.362 °C at −2.0 °C
     - 211 of 211 agree
   * - typical
     - 1.20 V
     - −0.500 °C at −2.0 °C
     - −0.210 °C at −2.5 °C
     - 211 of 211 agree
   * - typical
     - 1.32 V
     - +0.562 °C at 63.0 °C
     - +0.323 °C at 70.5 °C
     - 211 of 211 agree
   * - slow_cold
     - 1.08 V
     - −1.375 °C at 82.0 °C
     - −1.308 °C at 85.0 °C
     - 211 of 211 agree
   * - slow_cold
     - 1.20 V
     - −1.312 °C at 85.0 °C
     - −1.035 °C at 85.0 °C
     - 211 of 211 agree
   * - slow_cold
     - 1.32 V
     - −0.875 °C at 81.5 °C
     - −0.761 °C at 85.0 °C
     - 211 of 211 agree
   * - fast_hot
     - 1.08 V
     - −0.750 °C at −17.5 °C
     - −0.571 °C at −16.0 °C
     - 211 of 211 agree
   * - fast_hot
     - 1.20 V
     - +0.875 °C at 81.5 °C
     - +0.552 °C at 85.0 °C
     - 211 of 211 agree
   * - fast_hot
     - 1.32 V
     - +1.000 °C at 80.5 °C
     - +0.687 °C at 85.0 °C
     - 211 of 211 agree

Nothing failed: every point has a code, the RTL gives the arithmetic's code at all 1,899 points,
and the worst error, −1.375 °C (slow_cold, 1.08 V, 82 °C), leaves 1.1 °C of the budget.

Reading the curve
-----------------

The exact error is the model's own departure from the typical master curve. It is smooth and
stays within ±0.25 °C at typical and 1.20 V. The slow die bends down towards 85 °C (−1.0 °C at
1.20 V) and the fast die up (+0.55 °C), which is the residual slope spread that the supply trim
leaves. The supply moves the whole curve by 0.15 to 0.3 °C for each 0.12 V step, the most on
the slow die at 85 °C.

The code error adds two things to the exact error: code rounding of up to half an LSB
(7/32 °C) and counting, since D is exact to one reference cycle in a window of 180 to 250
cycles. Together they never moved a reading by more than 0.38 °C from its exact value here,
which gives the sawtooth on top of the smooth curve. Each point is one window with whatever
phase the free-running probe has, so this record shows a typical sample of the counting error
and not its worst case. The model_error row takes the worst of eight reading phases and eight
calibration offsets instead, with each corner trimmed at its own supply rather than at 1.20 V.
