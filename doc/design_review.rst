Design review
=============

The plan was reviewed for faults that can be shown with a concrete case, before and during the
first transistor cut, again after it, and once more for each change of the architecture. The
tables keep each finding with its failing case, its severity, the fix or the reason for none, and
the run that covers it. Results in the first table are those of the first cut (five-stage and
then seven-stage two-diode probe, one trim range) where the row has since been redesigned; the
current figures of every row are in the README, from the sign-off run it names. The results
in the later tables are those of the clean-clone CI run of commit 123baea, on the schematic.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - A ratioed stage with a diode pull-up and both devices weak has a gain of 1/n (about 0.77),
       below the 1.24 that five stages need, so the ring rests at its DC point.
     - serious
     - Stage gain from a stacked pull-up (finding 13), seven stages, gain of at least 1.5 at
       slow_cold, -20 C, lowest code.
     - Row probe_stage_gain: 1.50 at slow_cold, vprobe 0.468 V (1.55 at 0.528 V, 1.71 typical,
       1.64 fast_hot). Row probe_kick: every probe run starts at the DC point with a kick of 3.2
       to 7.5 mV and grows to a full swing; the whole-circuit benches start every transient the
       same way with a 10 mV offset on ring node n1.
   * - 2
     - LDO phase margin of 21 to 39 deg at light load, slow_cold, -20 C, code 0.
     - serious
     - 400 kOhm ladder as minimum load, C_out under 0.5 pF, Cc of 6 pF from the stability
       inequality.
     - Rows ldo_pm_light and ldo_pm_heavy with the real probe at the trimmed code -3 and +3, at
       -20 and 85 C: at least 68.6 and 69.4 deg (slow_cold, -20 C). Row probe_cout: 0.100 to
       0.104 pF.
   * - 3
     - Cc over I_tail slews the pass gate 0.6 to 0.9 V in 49 to 172 us, over the 50 us limit.
     - serious
     - Smaller R_L and C_out; Cc holds the gate at vdda during the ramp. No assist was needed.
     - Row startup on the whole circuit: 13.2 to 15.5 us after the ramp.
   * - 4
     - Pass-gate window at fast_hot, 85 C: the OTA output tops out near 0.55 V.
     - serious
     - vref = 0.40 V, 0.22/1 um pass device near its zero-temperature-coefficient Vsg.
     - Row ldo_gate_margin: at least 66.5 mV (fast_hot, -20 C).
   * - 5
     - The one-stage comparator tops out at its tail node, under the 1.2 V inverter's trip point
       at fast_hot.
     - serious
     - nMOS common-source gain stage on the bias block's cascoded pMOS output.
     - Row shifter_swing: 480 mV at slow_cold, 538 mV at fast_hot. Row function_corners: the
       counted frequency agrees with the simulated one within 0.15% at every corner.
   * - 6
     - Supply sensitivity: 1% of frequency near 85 C is 0.4 C, and the OTA gain left no margin.
     - serious
     - OTA gain as high as the lv devices allow; S of the probe printed.
     - Open. Row ota_gain: 41.4 to 44.3 dB against 61 dB. Row supply_sensitivity: 2.35 to
       5.41 C/V. S = 6.4 /V at typical, 10.9 at slow_cold, 2.6 at fast_hot. The shifter moves
       the ring by under 0.004% over the supply.
   * - 7
     - Trim steps of 0.6 um^2 segments vary by 6.6%, so steps cross 4.0 mV.
     - serious
     - Segments of at least 68 um^2, steps of 3.90 mV graded with the loop's offset and finite
       gain.
     - Rows trim_step and trim_span: 3.885 to 3.91 mV and 120.3 to 120.75 mV. With 10 mismatch
       samples at each corner the largest step is 3.97 mV.
   * - 8
     - A bisecting trim search and long benches take CI past 40 minutes.
     - serious
     - Predicted trim code confirmed by short transients, transients from the operating point.
     - The whole sign-off run takes about 15 to 18 minutes of wall time on 8 cores (README).
   * - 9
     - Logic edge cases: division by zero after reset, empty calibration window, equal entries.
     - serious
     - Guarded divisors and error flags in the conversion arithmetic and in rtl/convert.sv;
       N30 and D30 stored only from eight valid windows, with reset values and register access.
     - Row logic_bench (logic bench, the RTL with the probe model in Icarus at the typical,
       slow_cold and fast_hot parameters): cases conversion_after_reset, empty_window,
       equal_entries, ratio_below_table, ratio_above_table, reset_in_window, curve_write_read,
       calibration_write_read, calibration_after_reset and dmax_smallest/largest, 0 failures.
       Row logic_reset: 0 unknown outputs with the probe running and stopped. Both rows met in
       the clean-clone CI of 8ff1a3f, where the planted fault fraction_truncated failed 95 checks. The RTL matches
       the Python arithmetic on 4,543 vectors (tests/test_convert_rtl.py).
   * - 10
     - fb on the OTA's inverting input gives positive feedback.
     - minor
     - fb on the diode side (inp).
     - cells/cacrel_analog.sp; startup and ldo_ac settle and are stable.
   * - 11
     - Truncated frac and one counting window left the error budget 0.4 C short.
     - minor
     - frac rounds to nearest with carry; both windows counted at dmax = 256, worst of eight
       phases each.
     - Row error at typical: 1.31 C over all temperatures and supplies with counting and rounding.
   * - 12
     - Start-up slew budgeted at 0.6 V, while the gate moves 0.9 V at slow_cold.
     - minor
     - Budget at 0.9 V.
     - Row startup: 14.5 us at slow_cold.
   * - P1
     - Found in the probe design: the fix of finding 1 puts a single pull-up near its
       zero-temperature-coefficient point, so the ring moved only from 0.81 to 1.22 MHz between
       -20 and 85 C (0.4 %/K, so 1% of frequency is 2.6 C).
     - serious
     - Two diode-connected nMOS in series as the pull-up, whose stage gain is (n+1)/n^2 with
       every device weak. The architecture's single diode is kept in spirit (nMOS only, diode
       pull-ups from vprobe).
     - make master at typical: 0.295, 1.005 and 2.166 MHz at -20, 30 and 85 C (1.9 %/K).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - The 121 mV trim span covers only about +-26 mV of threshold spread, since vprobe must move
       by (1+n) times the shift.
     - serious
     - Held. The probe needs 0.671 V at ss, 0.528 V at tt and 0.381 V at ff for 1 MHz at 30 C.
       A static range select was added: range[1:0] picks one of four overlapping ranges of 32
       taps (doc/regulator.rst).
     - Closed. Row trim_target: 0.499 step at worst over 10 samples at each corner, and row
       error 0.875 C, in the clean-clone CI of 8a32ac6 (22.0 and 23.8 steps, 13.6 and 14.4 C
       before the range select).
   * - R2
     - Supply sensitivity taken from 8-bit codes can pass above 2 C/V.
     - serious
     - Held for the plan. The accuracy bench takes the sensitivity from the simulated
       frequencies through the master curve's local slope, with no counting or rounding.
     - Row supply_sensitivity (cacrel/convert.py supply_sensitivity and its tests).
   * - R3
     - The error row never combines trim at one supply with use at another.
     - serious
     - Held for the plan. One trim code and one N30/D30 pair per corner are used for every
       temperature and for 1.08, 1.20 and 1.32 V at -20, 30 and 85 C.
     - Row error: the typical worst case is at 85 C and 1.08 V (1.31 C).

Findings on the revised plan
----------------------------

The plan was revised after the first cut (a probe whose supply trim equalizes its slope, four
trim ranges, a cap_cmim load, a summed calibration) and reviewed again. Findings 13, 14, 22 and
23 came from runs of the first cut, the rest from reading.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 13
     - Supply trim over-compensated the two-diode ring's slope: trimmed to 1 MHz on an ideal
       supply, ss read +1.7 and -2.2 C and ff -3.8 and +5.5 C at the ends, and the 85 C reading
       moved 0.3 C per mV of vprobe.
     - serious
     - A probe designed for equal trimmed slopes: three stacked diodes, seven stages, 1.1 MHz
       target (doc/probe.rst).
     - Rows probe_slope_error and probe_slope_change (probe_slope bench): 1.29 C at slow_cold,
       open, and 0.144 C/mV, met.
   * - 14
     - The fast ring stopped at 85 C at its own trim point.
     - serious
     - The ring must run at every trimmed point; the probe_range bench runs it there.
     - Row probe_function (probe configuration): 214 kHz to 3.36 MHz, met on the schematic;
       probe_growth 39.5 and probe_kick 6.5 mV at worst, met.
   * - 15
     - Two diodes with every device weak reach a stage gain of only about 1.36.
     - serious
     - Three diodes (about 1.8). The probe_stage_gain row of the first cut was replaced by
       probe_gain_margin, the gain over the ring's own need at 85 C one step under the trim
       point, because the need (1/cos(pi/N)) and not a fixed 1.5 is what starts a ring.
     - Row probe_gain_margin: 1.55 at fast_hot, met.
   * - 16
     - beta is lowest at the slow die, so the OTA needs A of at least 436 for 2 C/V.
     - serious
     - As much OTA gain as a five-transistor OTA gives inside the gate window; the ota bench
       prints A, beta and the estimate at -20 and 85 C.
     - Rows ota_gain and supply_sensitivity: 43.5 dB and 2.88 C/V at worst, both open.
   * - 17
     - Counting error of 0.57 C at 85 C with one calibration window.
     - serious
     - The calibration sums N and D over eight valid windows (cacrel/convert.py).
     - Accuracy bench (row error: 1.31 C at slow_cold, met); tests/test_convert.py covers the
       sum, an invalid window among the eight and fewer than eight valid ones.
   * - 18
     - The pass-gate window leaves an 80 mV band against 145 mV of threshold drift.
     - serious
     - See V1 and W2 below: one pass unit, a second one in range 3 only.
     - Row ldo_gate_margin at both temperatures: 80 mV at fast_hot, -20 C, met.
   * - 19
     - 0.7% segment mismatch takes 1.3% of dice past 4.0 mV.
     - serious
     - Segments of at least 100 um^2; the trim bench prints the step margin in sigma.
     - Rows trim_step (3.919 mV, met) and trim_target with ten mismatch samples at each corner
       (0.48 step at worst, met).
   * - 20
     - Three ranges cover only 308 mV.
     - minor
     - Four ranges, the coverage margin at both ends printed.
     - Rows trim_cover_low and trim_cover_high: 6.4 and 8.6 mV, met.
   * - 21
     - A 0.8 MHz target with a 20 MHz ring at 85 C takes r past Q4.12.
     - minor
     - f(85 C)/f(30 C) under 15, printed.
     - Row probe_ratio (probe configuration): 3.05 at worst, met on the schematic.
   * - 22
     - A clone at a path with capitals fails every counter bench.
     - serious
     - The d_cosim image (the counter's, now the whole logic's) is linked into each run folder
       under a lower-case name.
     - tests/test_logic_cosim.py runs the logic from a folder with capitals; CI from a clone at
       such a path gave function_typical 1.111 MHz and function_corners 0.217 % with the counter.
   * - 23
     - The pass device has no cap_cmim load.
     - minor
     - A cap_cmim C_L at vprobe.
     - Row probe_cout: 0.91 pF at fast_hot, open: see V13.

Review of the three-diode plan
------------------------------

The plan with the three-diode probe and four ranges was reviewed by reading before the
regulator was redone.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - V1
     - One pass device cannot hold the gate inside the window from the slow die (0.84 V,
       1.08 V, -20 C) to the fast die (0.43 V, 1.32 V, 85 C).
     - serious
     - Pass device in units switched by the range bits (W2 narrows this to a second unit in
       range 3 alone).
     - Row ldo_gate_margin at every corner, both temperatures: 80 mV at worst, met.
   * - V2
     - Supply sensitivity needs A of 505 to 686 (54 to 57 dB); a five-transistor OTA reached
       about 41 dB in a sweep, and the ss pass device sits in triode at 1.08 V.
     - serious
     - Longer OTA devices and a pair further into weak inversion; no fix inside five
       transistors reaches the figure with the window held (W1).
     - Row supply_sensitivity: 2.88 C/V at slow_cold, open with three recorded attempts.
   * - V3
     - Regulator drift of -1.7 mV from 30 to 85 C at ss costs 0.62 C.
     - serious
     - A narrow OTA mirror was proposed (W4) and lost loop gain, so the ring runs are
       warm-started at the running load and the drift that remains is measured in the error.
     - Row error: 1.31 C at slow_cold, met.
   * - V4
     - The ladder's distributed capacitance (about 1 pF), the mux and the pair's gates add lag
       near the crossover; start-up was at risk.
     - serious
     - Phase margin measured with the whole ladder and mux in the loop; startup at the
       trimmed, lowest and highest taps.
     - Rows ldo_pm_light, ldo_pm_heavy and startup: 56.6 deg, 57.9 deg and 47.9 us at worst,
       met.
   * - V5
     - ldo_ac linearized at the ring's DC point, which draws less than the running ring.
     - serious
     - The running ring's excess current is drawn by a bench sink in the loop deck.
     - ldo_ac prints ring_excess; tests/test_loop.py.
   * - V6
     - The trim span leaves only 0.9 mV of margin.
     - serious
     - Ranges shifted by 28 taps (four shared), ladder from 0.411 to 0.860 V.
     - Rows trim_cover_low and trim_cover_high: 6.4 and 8.6 mV, met.
   * - V7
     - CI time of about 230 to 260 CPU minutes.
     - serious
     - Not fixed: the whole-circuit trim bench DC-sweeps every setting in every mismatch
       sample.
     - The recorded CI run's time in the README: 73.6 minutes on 8 cores, about 508 minutes of
       single-thread runs, 181 of them in the trim bench.
   * - V8
     - D30 overflows the register for dmax over 512.
     - serious
     - The arithmetic returns no calibration; the RTL must widen or flag it.
     - tests/test_convert.py, and in the RTL (rtl/cacrel_logic.sv stores nothing and pulses
       error once) the logic bench's calibration_overflow case, met in the clean-clone CI of
       8a32ac6.
   * - V9
     - The calibration window sequence was not defined on calibrate's rise.
     - minor
     - Windows count from calibrate's rising edge (cacrel/convert.py).
     - tests/test_convert.py.
   * - V10
     - The trim prediction assumed a fixed S.
     - minor
     - Secant re-prediction from the measured points.
     - tests/test_trim.py searches from far away with S 5% off.
   * - V11
     - The specification speaks of a supply of about 0.5 V while the trim points run from
       0.43 to 0.84 V.
     - minor
     - Stated and explained in the datasheet (doc/datasheet.rst, its opening, pins and the
       section on the stack of three diodes).
     - Reading.
   * - V12
     - Slips in the plan's figures (115 steps are 448.5 mV, the ladder draws 1.56 uA).
     - minor
     - Corrected in doc/regulator.rst.
     - Reading.
   * - V13
     - Found in the design: the ladder's own area capacitance puts C_out at about 1.2 pF,
       while 100 um^2 segments (finding 19) alone give 0.7 pF at vprobe.
     - serious
     - None that keeps the step mismatch; stability is judged by the phase-margin rows at the
       measured C_out.
     - Row probe_cout: 0.91 pF at fast_hot, open with three recorded attempts.

Review of the regulator change
------------------------------

The regulator change (four pass units switched by the range bits, a 4/20 um pair and a
24/110 um mirror) was reviewed with small simulations of the reviewer's own.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - W1
     - Supply sensitivity of 2.4 C/V at ss, 85 C: A = 231 with the pair in moderate inversion.
       A 40/20 um pair reaches 1.2 C/V but drops the ceiling under the fast die's gate.
     - serious
     - None known inside a five-transistor OTA with vref at 0.39 V.
     - Row supply_sensitivity: 2.88 C/V at slow_cold, open.
   * - W2
     - The pass width follows the nMOS trim point but the gate follows the pMOS: an sf die
       (kit corner mos_sf) trims into range 2 or 3 and leaves the window at 1.32 V, 85 C.
     - serious
     - One unit in ranges 0 to 2, a second one in range 3 alone. The sf and fs corners are
       outside the specification's corners and were not run.
     - Row ldo_gate_margin at the three corners: 80 mV at worst, met. sf and fs not run.
   * - W3
     - The typical trim point sits on taps shared by ranges 1 and 2, which had different pass
       widths.
     - serious
     - Ranges 1 and 2 now drive the same single unit.
     - Row trim_target: 0.48 step at worst, met.
   * - W4
     - The 24/110 um mirror's diode node sits at 0.106 V at ff, 85 C and leaves saturation, so
       the OTA's offset drifts 5 mV from 30 to 85 C.
     - serious
     - A 2/110 um mirror was tried and lost the ss die's loop gain when hot (15 dB at 85 C) and
       phase margin (45.5 deg), so the 24/110 um mirror stays; the warm-started ring runs take
       the drift into the error as it is.
     - Row error: 0.88 C at fast_hot, 1.31 C at slow_cold, met.
   * - W5
     - Start-up took 66.5 us at ss, 85 C, 1.08 V: the pass units ran linear and the 24/110 um
       mirror's lag left a 3 % overshoot.
     - serious
     - Rz of 200 kohm in series with a 6 pF Cc, half of it to vssa, and three pass units in
       range 3 (design notes).
     - Rows startup_hot and startup_cold; make startup-crossings.
   * - W6
     - The gate is highest at -20 C, 1.32 V, light load, not at 85 C.
     - minor
     - ldo_ac takes both temperatures at every corner.
     - Row ldo_gate_margin: its worst is at fast_hot, -20 C (80 mV), met.

Review of the block-level sensor figures
----------------------------------------

The plan to take the error, supply-sensitivity and trim figures from two short runs (the
regulator at DC with a bench sink, the extracted probe alone) was reviewed by reading the
specification, the plan and the netlists, with magnitudes estimated from the netlists and the
design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 24
     - A check at one temperature a corner cannot bound a ratio: the error is f(T)/f(30 C), so
       0.1 C at each end allows 0.2 C. The ring's current pulses shift the mean of vprobe at
       first order (about 0.4 C per mV at 85 C), most at the slow die at 85 C.
     - serious
     - Whole-circuit rings at -20, 30 and 85 C at every corner's trimmed code, the reading
       compared within 0.1 C. The rings start in the ring's limit cycle, since a start from the
       DC point left the regulator recovering for 20 to 40 us (doc/design_notes.rst); a 130-cycle
       ring at slow_cold, 85 C, 1.08 V ended 3 uV from the block vprobe.
     - Row block_vs_whole at every corner: 0.043 C at typical and 0.052 C at slow_cold in signoff sim runs before CI (0.042 C at fast_hot with the check rings started at the DC point).
   * - 25
     - Two decks under one seed draw deviates in expansion order from one stream, so the probe's
       devices take the bias block's deviates.
     - serious
     - The probe deck of a sample takes the regulator deck's seed plus 500000; the bench prints
       both.
     - Rows trim_target and error_mismatch (seeds 1 to 10 and 500001 to 500010): in signoff sim runs before CI, two samples at typical gave 0.44 and 0.56 C, and two trim samples at each of typical and fast_hot 0.42 to 0.50 step.
   * - 26
     - The supply slope of the block/whole difference is never checked; at the slow die, 85 C,
       the pass device is near triode at 1.08 V.
     - serious
     - The probe deck runs the shifter at the sweep's vdda; whole-circuit rings at 1.08 and
       1.32 V at 85 C.
     - Row block_vs_whole_per_v at every corner: 0.016 C/V at typical, 0.103 C/V at slow_cold and 0.008 C/V at fast_hot in signoff sim runs before CI.
   * - 27
     - A quadratic in T - 30 leaves about 1 % over the range, a linear supply term about 0.5 %
       at 60 mV, and a model compared only at its fit points looks better than it is.
     - serious
     - ln f = a - b/T + c ln T + (s0 + s1/T)(v - v0) + kappa (v - v0)^2, least squares over a
       grid covering codes 0 to 31 of the trimmed range, compared off the grid, at codes 0 and
       31 at both ends, at three supplies and with one whole-circuit ring (extended by finding
       29).
     - Row model (model bench, signoff sim at the three corners, commit 1663968): 0.165 %
       at typical, 0.335 % at slow_cold (85 C, code 31), 0.260 % at fast_hot (-20 C, code 0),
       against the whole-circuit ring -0.093, -0.004 and -0.071 %; the fit's largest residual
       on the grid 0.30, 0.34 and 0.39 %. The clean-clone CI of 8ff1a3f gave the same 0.335 %.
   * - 28
     - Nothing stops a row from printing "met" when the two-run figure has drifted from the
       whole circuit.
     - serious
     - The accuracy and trim benches print none of their figures when their own whole-circuit
       check fails, so their rows fail as checks that could not run.
     - The first accuracy run at slow_cold (whole rings started at the DC point) printed
       block_vs_whole_c = 0.185 C and no figure, and its rows were not measured; row
       trim_block_vs_whole at every corner: 0.028 step at typical and 0.043 step at slow_cold in signoff sim runs before CI.

Measured on the block-level sensor
----------------------------------

Found by runs of the block-level benches, not by reading.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 29
     - Finding 27's form, fitted on the extracted probe alone (35 points, -20 to 85 C by the
       trimmed vprobe +-60 mV), leaves 2.1 to 2.2 % at the grid's corners and about 1 % along
       T at fixed vprobe. The model bench then showed a linear regulator drift leaving 1.0 to
       1.7 %, since the regulator's offset grows steeply above 30 C.
     - serious
     - d T and s2 T (v - v0) in ln f, and a square drift term lambda2 (T - T30)^2 in vprobe
       (doc/design_notes.rst, Probe model).
     - Row model at every corner, 0.335 % at the worst (above), with fit_residual_pct printed
       beside it; row model_error (the model trimmed and read against the master curve every
       0.5 C at three supplies): 0.69, 1.19 and 0.88 C. The planted fault
       pulldown_half_length moves model_error to 12.6, 11.6 and 11.6 C (the same in the
       clean-clone CI of 8ff1a3f, where model_error was 1.19 C at the worst).
   * - 30
     - Typical die, 85 C: 2.02 C/V after the start-up repair's shorter OTA mirror.
     - minor
     - OTA pair 9/30 um.
     - Row supply_sensitivity_met_corners: 1.67 C/V typical, 0.94 fast_hot (CI of a0f9d17).
   * - 31
     - ldo_ac fed the OTA's input from a copy of fb, so the input pair's gate missed the
       ladder tap.
     - minor
     - Double injection at fb.
     - tests/test_loop.py; ldo_pm rows 59.5 deg at worst (CI of 7bb48ea).
