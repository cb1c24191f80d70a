Regulator
=========

The probe supply vprobe comes from a pMOS pass device whose gate is driven by a pMOS-input
five-transistor OTA. The OTA compares a ladder tap (fb, on the diode side) with the bench
reference vref (0.39 V through 10 kohm). Cc at the gate sets the dominant pole, and Rz in series
with it a zero near the crossover.
The bias block mirrors the 1 uA bench current into the OTA tail (0.25 uA) and the two shifter
tails. The ladder has four overlapping ranges of 32 codes, selected by range[1:0] and
trim[4:0].

Sizes
-----

============================  ======================  =================================================
Device                        Size (um)               Reason
============================  ======================  =================================================
OTA input pair                9/30 (3 x 9/10),        W/L of 0.3 for the gm/Id that the gain follows,
                              wells on vdda           with a tail node that keeps the output ceiling
                                                      over the fast die's gate at 1.32 V, -20 C.
OTA nMOS mirror               24/70 (11 x 24/6.4)     Near weak inversion, so the output keeps its gain
                                                      down to a 0.2 V gate. A longer mirror lets
                                                      vprobe overshoot at start-up (Design notes).
Pass device                   0.22/1, two 0.22/1.7    See the gate window below.
                              units in range 3
Pass switches                 0.5/0.13 pMOS           Two in series on the inverted range bits.
Cc (cap_cmim)                 16 units of 15.8 x      Dominant pole; 8 units to vssa set the gate's
                              15.8, 6.0 pF            level at power-up.
Rz (rhigh)                    three bars w = 1,       Zero near the crossover, for the phase margin
                              200 kohm                at the cold corners (see below).
C_L (cap_cmim)                5.8 x 5.8, 0.05 pF      The ladder's own capacitance does most of the
                                                      filtering, and more C_L costs phase margin.
Tapped ladder segments        w = 5 to 6.5, >= 100    116 taps in equal vprobe steps of 3.905 mV.
                              um^2 each
Ladder top, bottom            w = 1                   Untapped ends of the 400 kohm ladder.
Tap mux switches              0.3/0.3 nMOS            Range switches at the taps, then the code tree.
Trim and range inverters      0.3/0.13 pairs on vdda  One to invert, one to buffer, for each pin.
Range decoder                 four NOR2 of 0.3/0.13   One-hot selects, so only the selected range's
                                                      switches hang their tracks on the ladder.
============================  ======================  =================================================

The OTA's long devices are series stacks, because the kit's model holds only up to L = 10 um.
Each inner node of the mirror's stack cascodes the unit above it, so the number of units
matters as well as the total length: at 24/70 um, seven 10 um units gave the slow die, 85 C,
a line regulation of 12.5 mV of vprobe per volt against 9.6 mV/V with eleven 6.4 um units.

Trim ranges
-----------

``scripts/ladder.py`` writes the whole of ``cells/ldo_pass.sp``. Range r and code c select tap
28 r + c, so adjacent ranges share four taps and the 116 taps run from 0.4107 to 0.8598 V. The
taps are placed so that vprobe moves by exactly 3.905 mV a code, with the loop's measured
offset and finite-gain slope taken into account: the regulated tap sits at
fb = vref + offset + slope (vprobe - vmid), with offset and slope printed by the ladder bench
at typical and passed back to the script::

    python3 scripts/ladder.py --vref 0.39 --cc-pf 6 --cl-pf 0.05 --fb-slope -0.000239521 --fb-offset-mv 1.36321

The probe's trim points at 30 C are 0.431 V (ff), 0.633 V (tt) and 0.839 V (ss), so the fast
die trims in range 0, the typical die in range 1 and the slow die in range 3. The ladder's ends
leave about 20 mV beyond both, which holds four sigma of the trim point's spread. vref must
stay at least 5% under the lowest tap, which is why it sits at 0.39 V and not at the 0.45 V the
first plan wanted.

Each tapped segment has at least 100 um^2 of rhigh. The kit gives rhigh a mismatch of 5% over
the square root of the area in um^2, so a step varies by about 0.5%, and the trim bench prints
the step margin in sigma of each step's own segment (4.3 sigma at fast_hot, where the steps are
largest). A larger area would buy margin there but adds capacitance at vprobe (see below).

Gate window
-----------

The OTA's output can rise to its tail node less about 4 UT and fall to about 0.12 V. The tail
node is vref plus the pair's Vsg: 0.83 V at ff, 85 C and 0.95 V at ss, -20 C, both at 1.32 V
(ldo_ac's operating points).
The pass gate sits one Vsg under vdda. A single lv pMOS cannot stay inside that window over the
whole process spread: the slow die at 0.84 V and 1.08 V needs a wide device to keep its gate off
the floor, and the fast die at 0.43 V and 1.32 V a narrow one to keep it under the ceiling (a
0.22/1 um device, 1.7 uA: 0.06 V at ss, -20 C, 1.08 V against 0.67 V at ff, -20 C, 1.32 V).

The trim point tells the slow die apart, because it alone trims into range 3. So the pass
device is one 0.22/1 um unit, and two 0.22/1.7 um units join it in range 3 through two series
switches on the inverted range bits. The first unit leaves the fast die 61 mV of gate margin at
ff, -20 C, 1.32 V under the 9/30 um pair's ceiling, and 110 mV at 85 C. A 0.26 um first unit
lifts the fast die's gate at every temperature: with the earlier 4/20 um pair it cost the fast
die's OTA 6 dB of gain and the error its stretch goal at fast_hot (Design notes). Three units hold the
slow die's gate at 0.27 to 0.30 V at 85 C and 1.08 V, where two left it at 0.24 to 0.27 V with
the pass device near its linear region (see start-up below). Every range drives the same unit
at ranges 0 to 2, so the typical die behaves the same on either side of the taps that ranges 1 and 2 share. A fast die in range 3
(which no fast die uses) still regulates at 1.32 V, so every range meets the step and span rows
at every corner. Giving ranges 1 to 3 two to four units compressed the fast die's steps to
3.4 mV at 1.32 V (span 109 mV).

Stability and start-up
----------------------

The loop has the dominant pole at the gate (Cc), the zero of Rz and Cc, the output pole at
vprobe (the ladder, the probe and C_out), the OTA mirror's pole and zero (its 16 pF of gate) and
the fb node, where the OTA's input pair loads the ladder tap. ldo_ac takes the loop gain by
double injection at fb (R. D. Middlebrook, "Measurement of loop gain in feedback systems"): a
test voltage, then a test current, injected between the tap and the OTA's input, so the loop
stays closed and the input pair's gate stays on the tap. The running ring's excess current is
drawn by a bench sink, and C_out is the capacitance of the admittance at vprobe at the
crossover with the OTA's input held.

C_out is 1.1 to 1.44 pF, not the 0.5 pF that the plan budgeted. The ladder's own area
capacitance seen at vprobe is 0.96 pF with 150 um^2 segments, 0.71 pF with 100 um^2 and 0.45 pF
with 50 um^2 (AC runs of the ladder alone at 70 kHz with 0.01 pF of C_L), so no ladder whose
steps meet the mismatch budget fits the 0.5 pF. The output pole then sits near the crossover at
the cold corners, and Cc alone had to be 12 pF to keep 50 deg at ss, -20 C, 1.32 V (6 pF alone
gave 40 deg there). Rz of 200 kohm in series with Cc puts a zero at 1 / (2 pi Rz Cc), about
130 kHz, which gives that phase back, so Cc is 6 pF. ldo_ac then reads 59.5 to 81.5 deg over
the three corners at both temperature ends, the least at ff, -20 C, 1.32 V, and 67.1 deg at ss,
-20 C, 1.32 V, with crossovers from 13.6 to 118.9 kHz (signoff sim of ldo_ac on the drawn core, and the same
in the clean-clone CI of 7bb48ea). The smaller Cc doubles the crossover of the hot slow die, where the pass device works near its linear region and the loop is slowest.

Start-up needs no assist. Half of Cc runs from Rz to vssa, so the gate starts the ramp at half
of vdda, between the slow die's final gate when hot (0.27 to 0.30 V at 1.08 V) and the fast
die's when cold (0.71 V at 1.32 V), and the OTA slews it from there at I_tail / Cc (42 mV/us). The slow die
at 85 C and 1.08 V, where the hot ring's current holds the crossover near 14 kHz, settles in 20
to 26 us at its trimmed code and 3 codes either side (make startup-crossings), and
the fast die, whose gate starts under its final level at 1.32 V, overshoots briefly and
settles sooner. The start-up bench judges vprobe against the DC value of the regulator with
the running ring's mean current drawn, and ends a run once vprobe has held in the band for
12 us (Design notes, CI time).

Supply sensitivity
------------------

The OTA's output must follow vdda, because the pass gate sits one Vsg under it while the
mirror's diode side stays put. The input error is then 0.24 V / A over the supply range, and the
reading moves by S / (alpha A beta) per volt, where beta = vref / vprobe is lowest at the slow
die (0.47). With S = 5.8 /V and alpha at 85 C, 2 C/V at the slow die needs A of about 56 dB.
The specification asks for a pMOS-input five-transistor OTA, and three attempts fell short:

===  ==================================================  ====================================
#    Design                                              Result
===  ==================================================  ====================================
1    6/10 um pair, 0.5/40 um mirror, one pass device,    OTA 41.4 to 44.3 dB; 2.35 to 5.41 C/V
     one trim range (first cut)                          (accuracy bench, all three corners)
2    4/20 um pair, 24/110 um mirror, pass units by       OTA 43.5 to 48.6 dB; 2.88 C/V at
     range (before the start-up repair)                  slow_cold, 1.05 C/V at fast_hot
3    20/20 um pair with the same mirror                  OTA 53.2 dB at slow_cold (estimate
                                                         1.8 C/V), but 39.3 dB and a 13 mV gate
                                                         margin at fast_hot, -20 C
===  ==================================================  ====================================

The design now has a 9/30 um pair (three 9/10 um units a side), the 24/70 um mirror, Rz and
three pass units in range 3: OTA 44.1 to 49.9 dB, and 2.44 C/V at slow_cold, 1.67 C/V at
typical and 0.94 C/V at fast_hot on the drawn core (clean-clone CI of 7bb48ea), where the row
supply_sensitivity_met_corners holds typical and fast_hot to 2 C/V. The pair's W/L of 0.3
lowers its Vsg, and with it the output's ceiling, so the fast die's gate margin at -20 C,
1.32 V is 61 mV against the row's 50 mV; a 20/20 um pair took it to 13 mV (attempt 3), and a
longer pair at W/L 0.2 gained only 0.7 dB (Design notes). A 2/20 um pair with three or four
pass units in range 3 gave 3.77 and 3.66 C/V at slow_cold against 3.58 C/V for attempt 2's
design in the same runs (all three read against an earlier master curve), so the pass device's
headroom is not the cause. The gain that the slow die needs and the ceiling that the fast die
needs pull the pair's W/L in opposite directions, so the row stays open. Attempt 2's figures are from ``signoff sim`` runs of the accuracy and ota benches; the
README gives those of the recorded CI run.
