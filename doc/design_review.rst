Design review
=============

The plan was reviewed for faults that can be shown with a concrete case, before and during the
first transistor cut. The table keeps each finding with its failing case, its severity, the fix
or the reason for none, and the run that covers it with its result. Results are schematic figures
from the sign-off run recorded in the README (``signoff run signoff/cacrel.toml``); nothing here
is extracted yet.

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
     - Guarded divisors and error flags in the conversion arithmetic.
     - The Python arithmetic tests cover them. The conversion RTL and its bench are not built
       yet (pending).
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
   * - 13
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
       A static range select is planned and not built.
     - Open. Row trim_target: 22.0 steps at slow_cold and 23.8 at fast_hot (0.46 at typical with
       mismatch). Row error follows: 13.6 C and 14.4 C.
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
