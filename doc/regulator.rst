Regulator
=========

The probe supply vprobe comes from a pMOS pass device whose gate is driven by a
pMOS-input five-transistor OTA. The OTA compares a ladder tap (fb, on the diode
side) with the bench reference vref (0.40 V through 10 kohm), and Cc from the
gate to vdda sets the dominant pole. The bias block mirrors the 1 uA bench
current into the OTA tail and the two shifter tails. All figures below are from
schematic runs with estimated wire loads and a stand-in probe load, made while
the ladder was centred on 0.55 V. The whole-circuit figures with the real probe
and the 0.528 V ladder are in the README.

Sizes
-----

============================  ======================  =================================================
Device                        Size (um)               Reason
============================  ======================  =================================================
bias nMOS units               0.5/8 under 2/1         Self-cascode. Four units carry the 1 uA, one unit
                                                      each feeds the pMOS reference and pcas (0.25 uA).
bias pMOS mirror              1/4 per 0.25 uA         Weak inversion. The 0.5 uA output is two units.
bias pMOS cascodes            1/1                     Shifter outputs and reference only.
pcas diode                    0.5/10                  Leaves 0.2 V on the mirror devices at ss.
OTA input pair                6/10, wells on vdda     Wide for gm/Id, body effect lifts the tail node.
OTA nMOS mirror               0.5/40                  Early voltage about 8 V, still weak inversion.
Pass device                   0.22/1                  Near the zero-temperature-coefficient Vsg.
Cc (cap_cmim)                 63.2 x 63.2, 6.0 pF     Dominant pole. Phase margin is at least 58.8 deg.
Tapped ladder segments        w = 7.5, l = 9.1 to 14  1.70 to 2.60 kohm, each at least 68 um^2.
Ladder top, bottom            w = 1, 48.7 + 4 x 44    72 kohm and 262 kohm.
Tap mux switches              62 x 0.3/0.5 nMOS       Binary tree, trim0 next to the taps.
Trim inverters                0.3/0.13 pairs on vdda  One to invert, one to buffer, for each pin.
============================  ======================  =================================================

The OTA tail source has no cascode. At slow_cold the tail sits at 0.89 V
(vref plus the pair's Vsg with body effect), which leaves 0.19 V across the
source at vdda = 1.08 V, not enough for two devices. The shifter outputs keep
their cascodes.

Ladder
------

``scripts/ladder.py`` writes the whole of ``cells/ldo_pass.sp``. The taps are
placed so that vprobe moves by exactly 3.90 mV a code, with code 0 lowest,
from 0.4676 V to 0.5884 V (mid 0.528 V, the probe's 1 MHz point at typical, span 120.9 mV). The regulated tap
voltage is modelled as fb = vref + offset + slope (vprobe - vmid). The OTA's
systematic offset (0.28 mV) and the finite-gain slope (-0.00196) are read from
``benches/ladder.sp`` at typical and passed back to the script::

    python3 scripts/ladder.py --vmid 0.528 --vref 0.40 --pass-w 0.22 --fb-slope -0.00196 --fb-offset-mv 0.28

For another probe supply, change ``--vmid`` (0.45 to 0.70 V). vref must stay at
least 5% below the code-0 vprobe, so for a mid value under about 0.48 V it has to
come down to 0.35 V, and the gate window must then be checked again. The common
bar width grows above 7.5 um where the smallest segment would fall under 50 um^2
(8.2 um at 0.70 V). The resistance formula follows the kit's model, which
narrows rhigh by 0.08 um in all and adds 80 ohm um / w at each head.

Budgets
-------

Stability needs Cc / gm_ota >= (gm_pass R_L) beta R_L C_out / 1.09. At
slow_cold, -20 C, light load the run gives gm_ota = 2.71 uS, gm_pass = 7.3 uS
at 1.02 uA, R_L = 0.53 Mohm (ladder at the wcs sheet in parallel with the pass
and load output resistances) and beta = 0.75. With C_out of about 0.4 pF the
right side is 0.56 us and the left side 2.2 us, a factor of 4. The measured
margin (58.8 deg) is lower than the two-pole estimate (77 deg) because the
OTA's mirror pole (0.5/40 nMOS gates, 40 um^2 on the diode node) and the fb
node add phase near the unity-gain frequency.

The pass gate must stay 50 mV inside the OTA's output window, from 0.12 V up to
the tail node less 4 UT. The pass device works close to its zero-temperature
coefficient, so its Vsg moves by only about 50 mV from -20 to 85 C, while the
supply and process move the gate by 0.35 V between ss at 1.08 V and ff at
1.32 V. vref = 0.40 V puts the ceiling as high as the tail headroom at
slow_cold allows.

Start-up needs no assist. Cc holds the gate at vdda during the ramp, and the
OTA pulls it down by about 0.8 V at I_tail / Cc (about 40 mV/us).

Results
-------

Loads: 0.05 uA (light, code 12) and 0.6 uA (heavy, code 19) through an nMOS
mirror from a bench current, with 0.3 pF of cap_cmim. The light mirror gives
0.062 uA at slow_cold. Both loads are run at -20 and 85 C at every corner,
which is harsher than the probe (light only when cold, heavy only when hot).

========== ===== ======== ======== ======= ======= ======= ======== ======== ========
Corner     T (C) PM light PM heavy UGF     Loop    Loop    Gate     Gate     Margin
                 (deg)    (deg)    (kHz)   light   heavy   light V  heavy V  (mV)
                                           (dB)    (dB)
========== ===== ======== ======== ======= ======= ======= ======== ======== ========
typical    -20   61.8     62.0     184     53.1    53.3    0.524    0.451    253
typical    85    73.7     73.7     106     49.5    49.0    0.470    0.386    223
slow_cold  -20   58.8     59.4     175     53.4    52.9    0.374    0.296    176
slow_cold  85    72.4     75.4     101     46.8    29.9    0.328    0.238    118
fast_hot   -20   66.2     66.2     184     48.8    51.3    0.670    0.602    82
fast_hot   85    76.0     75.8     105     44.1    48.0    0.602    0.524    66
========== ===== ======== ======== ======= ======= ======= ======== ======== ========

UGF is the light-load one. The crossings were run once as well: fast_hot at
1.08 V and slow_cold at 1.32 V keep at least 57.5 deg and 159 mV.

========== ============ ========== ========== ========= ==========
Corner     OTA gain dB  settle us  step max   step min  span mV
                                   mV         mV
========== ============ ========== ========== ========= ==========
typical    44.3         9.9        3.902      3.899     120.9
slow_cold  43.9         16.7       3.889      3.884     120.5
fast_hot   42.0         6.8        3.929      3.895     121.2
========== ============ ========== ========== ========= ==========

The ladder testbench uses a 0.2 uA load, start-up code 16 with the heavy load.
Start-up was also run once at code 0 with the light load and at code 31 with
both loads (at most 17.3 us), and at slow_cold, 85 C and fast_hot, -20 C.

vprobe moves with vdda from 1.08 to 1.32 V as follows (ladder testbench, 0.2 uA).

========== ===== ============ =============
Corner     T (C) code 0 (mV)  code 31 (mV)
========== ===== ============ =============
typical    -20   1.7          2.1
typical    85    1.9          2.6
slow_cold  -20   1.7          2.1
slow_cold  85    1.9          3.1
fast_hot   -20   1.8          2.2
fast_hot   85    1.9          2.5
========== ===== ============ =============

Open problems
-------------

The OTA gain is 42 to 44 dB, against 61 dB that the supply-sensitivity budget
asks for. vprobe moves by up to 3.1 mV over the supply range (table above).
This is about 1/(A beta) of the 0.24 V that the pass gate must follow, and with
S = 20 /V it is about eight times the regulator's 0.7% share of the
supply-sensitivity row. The lv nMOS sets the limit: its Early voltage in
subthreshold is 3 to 4 V at L = 10 um and 7 to 9 V at L = 20 to 40 um, so its
intrinsic gain stays under 80. An OTA whose output rests at a pMOS Vsg under
vdda (nMOS input pair, pMOS mirror) would let the gate follow vdda with no
input error. That is an architecture change and needs a review.

At slow_cold, 85 C, heavy load the gate sits at 0.238 V and the loop gain
falls to 30 dB, because the output nMOS is close to leaving saturation there.
The 0.12 V floor that gate_margin_mv uses is optimistic for this mirror when
hot. A stronger pass device would lift the gate but take the 66 mV left at
fast_hot, 85 C.

The light and heavy codes are fixed at 12 and 19 until the trim search gives
each corner's code. Mismatch has not been run, and the fast_hot step of
3.929 mV leaves 1.8% to the 4.0 mV limit against a 0.7% sigma for each step.

Measurement tests
-----------------

``tests/test_bench_measures.py`` runs the unchanged control block of each
testbench on a small circuit with a known answer: a settling waveform with and
without overshoot, a two-pole loop with a computed phase margin, gate margins
with the worse side swapped, and a synthetic ladder with one larger step at
three codes. Each also checks that a missing node or source gives no figure.
``tests/test_ladder.py`` checks the grading with finite gain and offset, the
segment area at 0.45, 0.55 and 0.70 V and the rejection of bad arguments.
