Design notes
============

Each design failure met on the way, with its cause and its fix. Open ones say so.

Probe
-----

First sizing too fast and too hungry
   A 0.15/4 um pull-up with a 10/0.5 um pull-down ran at 12 MHz and drew 2.4 uA at 0.6 V. The
   node capacitance is mostly the pull-up's own gate capacitance, so f scales as 1/L^2 and the
   current as the pull-up area. The pull-up was lengthened and the pull-down shrunk.

Weak temperature slope of the single-diode ring
   With one diode-connected pull-up the stage gain is 1/n when both devices are weak, so the first
   cut (5 stages, 2/2 um pull-down, 0.25/50 um pull-up, vprobe 0.625 V) put the pull-up into
   moderate inversion at the trip point. The gain was 1.9 at slow_cold and the lowest code, but
   the pull-up then sat close to its zero-temperature-coefficient point and the ring moved only
   from 0.81 to 1.22 MHz between -20 and 85 C at typical (0.4 %/K, so 1% of frequency is 2.6 C).
   Nine stages and lower supplies left the ratio under 2.6. The fix is a pull-up of two
   diode-connected nMOS in series: its conductance seen from the output falls to about
   n/((n+1) UT) of the current, so the stage gain is (n+1)/n^2 = 1.36 with every device weak, and
   the current grows exponentially with temperature. Seven stages of 8/2 um pull-downs and
   2 x 1/5 um pull-ups run 0.29, 1.00 and 2.20 MHz at -20, 30 and 85 C (1.9 %/K).

Ring too fast at the lowest code
   A 2 x 2/10 um pull-up with a 16/2 um pull-down reached 1 MHz only at 0.467 V, which put code 0
   below the 0.45 V floor. Shorter, narrower pull-ups on seven stages keep the mid code at 0.528 V.

Process spread exceeds the trim span
   The vprobe for 1.00 MHz at 30 C was 0.671 V at ss, 0.528 V at tt and 0.381 V at ff, a spread of
   290 mV against the 121 mV span. In weak inversion a threshold shift of the pull-down needs
   about (n+1) times as much vprobe, and the stacked pull-up adds its own shift. The fix is the
   static range select: four overlapping ranges of 32 codes on one graded ladder.

Supply trim over-compensated the two-diode ring's slope
   Trimmed on an ideal supply to 1 MHz at 30 C, the seven-stage two-diode ring read +2.2 C at
   -20 C and -4.2 C at 85 C at ss, and at ff it stopped above 64 C. The fast die trims lower,
   sits deeper in weak inversion and gets steeper, the slow die the reverse. Two diodes need
   their pull-ups near moderate inversion for gain at the fast die's trim point, where the slope
   stops following the trim. 48 two-diode candidates (doc/probe.rst) kept the 85 C reading's
   change per mV of trim at 0.26 to 0.40 C/mV. Three 2/2 um diodes in series stay deep in weak
   inversion with a stage gain near 1.8; trimmed to 1.1 MHz they read within -0.54 and +0.35 C of
   the typical curve with 0.14 to 0.15 C/mV.

Ring kick over 10 mV on the three-diode ring
   The 0.3 V kick step through 1 fF moved ph_a by 16.5 mV at typical, since the new ring's nodes
   carry less capacitance, and 0.15 V still gave 9.8 mV at slow_cold. The probe benches now step
   the kick source by 0.1 V, and the probe_kick row holds the kick at every corner.

Shifter
-------

Ideal source on gain_tail
   gain_tail is the gain stage's output, so an ideal current source there drives the node past
   vdda when the stage is off. The shifter and probe benches feed it from a pMOS mirror, and the
   bias block delivers it from a cascoded pMOS mirror output.

Regulator
---------

OTA gain of 32 dB with a 1/10 um nMOS mirror
   The lv nMOS in subthreshold has an Early voltage of about 3 V at that length. A wider pair
   (6/10 um, gm/Id from 12 to about 20 /V) and a 0.5/40 um mirror raised the gain to 42 to 44 dB.

Loop gain of 22 to 25 dB at slow_cold, 85 C, heavy load
   Narrow 0.2/40 and 0.3/40 um mirrors reach a longer Early voltage in moderate inversion, but
   their saturation voltage exceeded the 0.24 V gate level at that corner. The 0.5/40 um mirror
   keeps saturation there and gives the smallest supply shift over all corners.

Tail current 32% high at fast_hot
   The bias block's nMOS copies worked at 0.8 V of drain voltage against 0.2 V on the diode, with
   a short Early voltage. Self-cascoded nMOS units put every copy at the same drain voltage.

Pass gate out of its window at slow_cold, 85 C, heavy load
   A 0.15/1 um pass device with vref = 0.35 V left the gate at 0.133 V (loop gain 13 dB), since
   above its zero-temperature-coefficient point the device weakens with temperature. A 0.22/1 um
   device with vref = 0.40 V brings the gate back inside the window at every corner.

Ladder span 0.4% high after the first finite-gain correction
   The OTA's systematic offset scales every tap, which the slope term alone cannot see. The ladder
   generator takes the offset as well.

Ladder retargeted below vref
   A mid value of 0.45 V with vref = 0.40 V puts code 0 under vref and makes the top resistor
   negative. The generator rejects a vref within 5% of the code-0 vprobe.

Shifter cascodes in triode with a 0.15/12 um pcas diode
   The narrow diode ran in strong inversion and its Vsg reached 0.92 V at fast_hot. A 0.5/10 um
   diode leaves the mirror devices 0.2 V and gives the cascodes the rest.

Ladder figures printed from a trim source that was not connected
   ngspice ignores an alter of a missing source, so codes 16 to 31 repeated 0 to 15. The ladder
   bench prints its figures only when vprobe rises with the code.

OTA gain short of the supply-sensitivity budget (open)
   The budget asks for 61 dB at fast_hot; the first five-transistor OTA gave 42 to 44 dB, because
   the lv nMOS mirror's intrinsic gain stays under 80, and vprobe moved by up to 3 mV from 1.08
   to 1.32 V. A 4/20 um pair and a 24/110 um mirror reach 43 to 49 dB.

Thick-oxide pass device
   A 5.3/1 um sg13_hv_pmos held the gate inside the window from the slow to the fast die, because
   its threshold sits about 0.15 V higher. The specification asks for sg13_lv devices, so it was
   not kept.

One pass width for every die
   A 0.22/1 um pass device at 1.7 uA sits at 0.06 V at ss, -20 C, 1.08 V (under the OTA's floor)
   and at 0.67 V at ff, -20 C, 1.32 V (at its ceiling); a 2/1 um device fixes the first and
   breaks the second by 0.15 V. The pass device became units switched by the range bits, since
   the slow die trims high and the fast die low.

Four pass units over-drove the fast die in the upper ranges
   With one to four units for ranges 0 to 3, the fast die at 1.32 V, 30 C pushed the gate past the
   ceiling in ranges 1 to 3, the loop lost gain and the steps shrank to 3.40 mV (span 109 mV, under
   the 120 mV limit). One unit now serves ranges 0 to 2, and a second one joins in range 3 alone
   (span 120.4 mV there).

Step margin read across the ranges
   With range-switched pass units the same tap sits up to 12 mV apart in two ranges at
   fast_hot, and the step margin, walked tap by tap across range ends, printed -185 sigma. The
   margin is now taken over code steps inside each range, like the step and span rows.

OTA gate leakage through the loop-break resistor
   The OTA's input gate leaks up to 60 pA at ff, 85 C, which the 1 Gohm break resistor from fb
   turned into a 60 mV error of the loop's operating point. The break then hung 1 Mohm on a unity
   copy of fb; the loop gain has since been taken by double injection at fb, with no break.

Narrow mirror lost the loop gain when hot
   A 2/110 um mirror (for a diode node clear of 4 UT at ff, 85 C) left the ss die's loop gain at
   15 dB at 85 C, heavy load, with the gate at 0.24 V, and the phase margin at 45.5 deg at
   slow_cold, -20 C. A 4/40 um pair cost phase margin too (46.9 deg), through its gate
   capacitance on fb. The 24/110 um mirror and the 4/20 um pair were kept (52.0 deg).

Wider OTA pair lost the fast die's ceiling
   A 20/20 um pair raised the OTA's gain at slow_cold to 53.2 dB (estimate 1.8 C/V at 85 C), but
   its lower Vsg took the tail node down, the fast die's gate margin fell to 13 mV at -20 C and
   its gain to 39.3 dB. A 2/20 um pair (with three or four pass units in range 3) moved slow_cold's
   supply sensitivity the other way (3.66 to 3.77 against 3.58 C/V in the same runs). The 4/20 um
   pair stayed until the 9/30 um pair (Typical die's supply sensitivity after the start-up
   repair).

C_out over its budget (open)
   The ladder's area capacitance alone puts 0.96 pF at vprobe with 150 um^2 segments, and 0.71 pF
   with the 100 um^2 that the step mismatch needs, so C_out is about 1.25 pF against the 0.5 pF
   budget. The phase-margin rows are met at that C_out.

Ladder bench read no internal node
   The DC sweep named its values after the node, and a node path such as xdut.fb printed a name
   the parser never matched. Values are now labelled with the dots replaced.

Start-up at the slow die when hot
   The start-up row's corners start the slow die only at -20 C. At ss, 85 C, 1.08 V (worst-case
   passives) vprobe took 62.8 to 66.5 us to stay within 1 % (``signoff sim`` of the startup bench
   at commit 56348d0, trimmed to range 3, code 25). The hot ring draws about 1 uA, and the two
   pass units had 0.245 V across them with the gate at 0.26 V, in their linear region, so the
   loop's DC gain fell to 35 to 40 dB and its crossover to 10 to 14 kHz. The gate, slewed down at
   I_tail / Cc, also went on falling for about 10 us after fb passed vref, while the 25 pF gate of
   the 24/110 um mirror discharged, so vprobe overshot by 3 % and came back at the slow rate.

   We searched with a stand-in of the start-up deck, the ring held at its trip point with a
   resistor for its running current (30 s a run against 24 minutes, 61.8 us at the failing case
   against the bench's 65.2 us), beside the ldo_ac decks at nine cases and the regulator's DC line
   regulation at 85 C. More range-3 units raised the hot crossover but cost phase margin at ss,
   -20 C, 1.32 V, and the larger Cc that won it back slewed for longer (57 to 60 us). A second
   tail unit lost 8 deg at the same crossover, a 1 or 2 um wide pair lost phase margin at ss,
   -20 C, and wider code-tree switches lost 1.4 deg through their capacitance. The mirror's length
   decided the overshoot: 36 us at 55 um against 60 us at 110 um, at a small cost in line
   regulation. The typical die at 85 C, 1.08 V came next (46 us), with its single pass unit low
   in the gate window, and a 0.26 um first unit brought it to 35 us.

   First fix: a 0.26/1 um first pass unit with two 0.22/1.7 um units in range 3, a 24/70 um mirror and
   12 pF of Cc, a quarter of it from the gate to vssa so that the gate starts the ramp at three
   quarters of vdda, just under the pass threshold. Drawn and extracted, ldo_ac gave 51.6 and
   53.9 deg at slow_cold, -20 C (52.2 and 54.2 before) and 48.3 deg at 1.32 V (48.97 before),
   and the accuracy bench 2.63 C/V at slow_cold (2.81) and 1.88 C/V at typical (1.86).

Mirror drawn as seven 10 um units lost line regulation
   The first drawing of the 24/70 um mirror used seven 24/10 um units a side. The accuracy bench
   at slow_cold then read 3.41 C/V, against 2.63 C/V with eleven units of 6.4 um, and the DC
   line regulation at the slow die, 85 C, was 12.5 against 9.6 mV/V. Each
   inner node of the stack cascodes the unit above it, so the number of units matters as well
   as the total length. The mirror is now eleven 24/6.4 um units a side.

   ``make startup-crossings`` (the start-up bench at tt, ss and ff, each at 1.08 and 1.32 V and
   -20 and 85 C) ran on that drawing, seven 10 um mirror units and two 0.22/1 um range-3 units,
   in two calls split by corner. Settle times in us, the worst of the three codes:

   =======  ==============  ==============  =============  =============
   die      1.08 V, -20 C   1.32 V, -20 C   1.08 V, 85 C   1.32 V, 85 C
   =======  ==============  ==============  =============  =============
   tt       34.0            25.1            41.9           30.0
   ss       41.5            31.5            47.8           36.0
   ff       25.1            22.1            36.6           29.3
   =======  ==============  ==============  =============  =============

   The stand-in had put the slow die at 85 C, 1.08 V near 33 us, so it reads that case about
   9 us short once the pass units are strong; it served to rank the designs, not to sign them.
   The sweep on the next drawing (eleven mirror units, 1.7 um range-3 units) was not finished.
   Its CI missed startup_hot (next note).

Range-3 span of the fast die with two 1 um range-3 units
   The fast die never trims into range 3, but the span row holds every range at every corner.
   With two 0.22/1 um range-3 units its gate at ff, 30 C, 1.32 V sat at 0.74 V, against the OTA's
   ceiling, and range 3's span fell to 117.5 mV (ldo_steps). One 0.33 um unit gave 120.5 mV,
   two 0.165 um units 119.8 mV and two 0.22/1.33 um units 119.9 mV, since narrow and short
   devices carry more than their W/L. Two 0.22/1.7 um units give 120.9 mV, and the stand-in
   start-up at ss, 85 C, 1.08 V stayed at 40 us.

Start-up at the slow die when hot, with 1.7 um range-3 units
   The drawing above (12 pF of Cc, a quarter of it on vssa, 1.7 um range-3 units, the 24/70 um
   mirror) took 67.6 us at ss, 85 C, 1.08 V at the trimmed code + 3, and 51.4 and 58.7 us at
   codes 22 and 25 (``signoff sim`` of the startup bench at slow_cold, 85 C, on ec9eb07, the
   same as its CI). The 1.7 um units that the fast die's span needs leave the slow die's pass
   device deeper in its linear region. vprobe came within 3 % of final about 30 us after the
   ramp and then crept up at the loop's crossover, 7 kHz at that case with 12 pF. A stronger
   range 3 is ruled out twice over: 0.22/1 um units compress the fast die's range-3 span to
   117 mV and take the phase margin at ss, -20 C, 1.32 V from 50.2 to 48.3 deg.

   We ran the start-up deck of that case (code 28) on the extracted netlist with its devices
   edited (settle times in us, the bench's DC final), and the loop gain at the nine ldo_ac cases:

   ==========================================================  ===========  ===================
   Variant                                                     Start-up     Phase margin, worst
   ==========================================================  ===========  ===================
   as drawn                                                    67.6         50.2 deg
   half of Cc on vssa                                          56.4         50.2 deg
   0.22/1 um range-3 units, half of Cc on vssa                 36.7         48.3 deg
   6 pF of Cc alone                                            not run      40.0 deg
   6 pF of Cc with 200 kohm in series, a quarter on vssa       29.1         75.2 deg
   6 pF of Cc with 200 kohm in series, half on vssa            27.2         75.2 deg
   the same with the 24/110 um mirror                          29.0         74.2 deg
   ==========================================================  ===========  ===================

   Fix: Rz of 200 kohm in series with Cc, and Cc halved to 6 pF. Its zero near 130 kHz lifts the
   phase margin at the cold corners, where the output pole at vprobe sits near the crossover, so
   the smaller Cc doubles the hot crossover and the start-up slew. Half of Cc goes to vssa, so
   the gate starts the ramp at half of vdda, which shortens the slow die's slew at little cost
   to the fast die (10.1 us at ff, -20 C, 1.32 V, overshooting to 0.50 V for a final of 0.43 V).
   We also drew the 24/110 um mirror again with Rz. At code 22 the slow die at 85 C then
   overshot its final by 1.1 % and came back through the mirror's slow pole, settling in
   42.9 us, and the OTA gain at fast_hot stayed at 37.7 dB (37.5 dB with 24/70 um in the CI of
   ec9eb07, 43.5 dB with 24/110 um and the 0.22 um first unit). The fast die's gate sits
   19 mV nearer the OTA's ceiling with the 0.26 um first unit (gate margin 61 against 80 mV),
   which is the likelier cause of that loss; it was not run apart. The mirror stays 24/70 um.

   The start-up bench on the drawing with Rz and the 0.26 um first unit, settle times in us, the
   worst of the three codes.
   Eight crossings ran with ``signoff sim mk/crossings.toml startup`` (the configuration of
   ``make startup-crossings``), ss at 1.08 V, 85 C with ``signoff sim`` of the startup bench at
   slow_cold, and the other three (ss at 1.08 V, -20 C, ff at 1.32 V) are the rows startup and
   startup_cold of the clean-clone CI of 61469cc:

   =======  ==============  ==============  =============  =============
   die      1.08 V, -20 C   1.32 V, -20 C   1.08 V, 85 C   1.32 V, 85 C
   =======  ==============  ==============  =============  =============
   tt       15.0            8.4             24.4           14.7
   ss       9.1             10.0            28.0           17.4
   ff       6.2             10.3            18.3           13.1
   =======  ==============  ==============  =============  =============

   The slowest case is still the slow die at 85 C, 1.08 V, now at the trimmed code + 3 (21.3 and
   24.3 us at codes 22 and 25). The startup_full bench ran the trimmed code of that case to
   100 us: vprobe settled in 24.3 us, the same as under the hold rule, which stopped the run at
   47 us, and its mean over the last 12 us lay 0.4 mV under the DC final. Its two other codes
   were stopped unfinished to free the cores for CI.

Fast die's error after the start-up repair
   Since the CI of ec9eb07 the fast die read 1.75 C off at the error row's worst point
   (0.875 C in the CI of 7411cf6), so the stretch goal of 1.5 C was missed there while the
   binding 2.5 C held; the CI of 61469cc, with Rz, gave the same. In the same change the fast
   die's OTA gain fell from 43.6 to 37.5 dB (ota bench) and its gate margin from 80 to 59.9 mV:
   the 0.26 um first pass unit, which took the typical die's start-up at 85 C, 1.08 V from 46
   to 35 us before Rz, put the fast die's gate 20 mV nearer the OTA's ceiling, where the
   output device has less drain room. A listed miss worsened by more than a tenth is no repair,
   so this had to be mended too.

   Fix: with Rz the typical die's start-up no longer needs the wider unit, so the first pass
   unit is 0.22/1 um again. Drawn and extracted (DRC, LVS and PEX clean), ``signoff sim`` gave:

   - ota bench: 43.4 dB at fast_hot (37.5 with 0.26 um), 47.5 dB at typical, 48.1 dB at
     slow_cold;
   - accuracy bench at fast_hot (in a working copy with the same drawing, and the same in the
     clean-clone CI of 2572051): error 0.875 C, so the stretch goal is met there again, supply
     sensitivity 1.19 C/V;
   - accuracy bench at slow_cold: supply sensitivity 2.95 C/V (2.83 with 0.26 um; 2.81 before
     the start-up repair, so 5 % worse, inside the tenth), error 0.875 C;
   - ldo_ac: phase margin 73.6 to 86.0 deg over the three corners at -20 and 85 C, 85.6 deg at
     ss, -20 C, 1.32 V, gate margin 80.5 mV at ff, -20 C (59.9 mV with 0.26 um), crossovers
     12 to 116 kHz;
   - ldo configuration's steps bench at 30 C: largest step 3.925 mV, smallest span 120.31 mV
     (slow_cold), 120.93 mV at fast_hot;
   - start-up at ss, 85 C, 1.08 V: 31.5 us at the trimmed code + 3 (23.4 and 27.0 us at codes
     22 and 25), against 28.0 us with 0.26 um.

   The start-up bench on this drawing, settle times in us, the worst of the three codes. Eight
   crossings ran with ``signoff sim mk/crossings.toml startup``, ss at 1.08 V, 85 C with
   ``signoff sim`` of the startup bench at slow_cold, and ss at 1.08 V, -20 C and ff at 1.32 V
   come from the rows startup and startup_cold of the clean-clone CI of 2572051:

   =======  ==============  ==============  =============  =============
   die      1.08 V, -20 C   1.32 V, -20 C   1.08 V, 85 C   1.32 V, 85 C
   =======  ==============  ==============  =============  =============
   tt       15.7            8.0             18.3           15.6
   ss       9.4             9.5             31.5           17.5
   ff       10.8            10.0            20.3           10.9
   =======  ==============  ==============  =============  =============

   The slowest case is still the slow die at 85 C, 1.08 V at the trimmed code + 3, with 18.5 us
   to spare. The clean-clone CI of 2572051 gave the same figures as these runs wherever both ran
   (ota gain, supply sensitivity, phase and gate margins, start-up at ss, 85 C), the rows that
   the repair had to keep held at each corner (trim step 3.913 mV, span 120.22 mV, trim target
   0.457 step, error 0.875 C, supply current 4.24 uA), and model_error and top_code_error fell
   to 1.19 and 0.875 C (1.81 and 1.31 C with 0.26 um).

Typical die's supply sensitivity after the start-up repair
   The clean-clone CI of 2572051 read 2.02 C/V at typical (1.86 C/V in that of 7411cf6,
   before the repair). The specification's row stood in the pending list for the slow die,
   whose figure stayed within a tenth of its listed miss, so no check failed; the row
   supply_sensitivity_met_corners now holds typical and fast_hot to the same 2 C/V. Cause: the
   typical die trims into range 1, where none of the repair's range-3 units act and Rz does not
   act at DC, so only the 24/70 um mirror changed its figure, taking the OTA's gain from
   48.15 dB (CI of 7411cf6) to 47.5 dB. The input error over the supply range is 0.24 V / A,
   so about 8 % more of it reached vprobe.

   The mirror's length sets the slow die's overshoot at start-up, so the gain had to come from
   the pair. ``signoff sim`` of the ota, ldo_ac and accuracy benches in working copies with the
   OTA on its schematic and the other blocks drawn (the 4/20 um row from the CI of 2572051):

   ======  =====  ==================  ==============  ==================
   pair    W/L    OTA gain, dB        gate margin,    supply
                                      mV              sensitivity, C/V
   ======  =====  ==================  ==============  ==================
   4/20    0.2    47.5, 48.1, 43.4    80.5            2.02, 2.95, 1.19
   4/30    0.13   46.9
   6/30    0.2    48.2, 48.7, 44.2    81.9            1.93
   6/20    0.3    48.7, 49.3, 43.4    59.8            1.76, 2.59, 1.03
   9/30    0.3    49.4, 49.9, 44.0    60.7            1.67, 2.44, 0.94
   ======  =====  ==================  ==============  ==================

   The figures are at typical, slow_cold and fast_hot, or at typical alone where one is given;
   the gate margin is the fast die's at -20 C, 1.32 V.

   The gain follows the pair's gm/Id more than its length: at W/L 0.2 the 30 um pair gained
   0.7 dB, and the 4/30 um pair, deeper in moderate inversion, lost 0.6 dB. A W/L of 0.3 lowers
   the pair's Vsg, and with it the output's ceiling, so the fast die's gate margin falls by
   20 mV; 6/30 um kept the margin but left typical 3 % under the limit. The pair is 9/30 um
   (three 9/10 um units a side). On the drawn OTA, ``signoff sim`` gave 49.4, 49.9 and
   44.0 dB and 1.67 C/V at typical, with the error there at 0.44 C, and 60.7 mV of gate
   margin. The pair's gate area on fb lowers the fb node's pole, and the phase margin it leaves
   is given in Regulator, Stability and start-up. ``make startup-crossings`` on this
   drawing, settle times in us, the worst of the three codes:

   =======  ==============  ==============  =============  =============
   die      1.08 V, -20 C   1.32 V, -20 C   1.08 V, 85 C   1.32 V, 85 C
   =======  ==============  ==============  =============  =============
   tt       14.6            7.6             26.2           20.0
   ss       13.5            9.1             26.1           15.7
   ff       10.6            9.3             19.5           11.2
   =======  ==============  ==============  =============  =============

   The slow die at 85 C, 1.08 V is 5 us faster than with the 4/20 um pair (31.5 us); the
   typical die at 85 C is 4 to 8 us slower (not analysed further), and every crossing keeps
   23.8 us to the limit.

   Left as they were: the master curve, since the typical error stayed at 0.44 C, and the
   ladder. The ladder bench at typical now prints
   an offset of 1.39 mV and a slope of -4.6e-5 at fb (1.36 mV and -2.4e-4 before); the ladder
   generator moves no segment by more than 0.032 % with them, a sixteenth of a segment's
   0.5 % mismatch sigma. The probe model's parameters were refitted (``make model-params``).

   The clean-clone CI of a0f9d17 (exit 0) gave the same figures as these runs wherever both
   ran: supply sensitivity 1.67 C/V at typical and 0.94 C/V at fast_hot, so the row
   supply_sensitivity_met_corners is met, and 2.44 C/V at slow_cold, where the listed miss
   fell from 2.95 C/V; OTA gain 44.0 to 49.9 dB; gate margin 60.7 mV; start-up 26.07 us at
   ss, 85 C and 24.1 us at tt, 85 C. The other rows held at each corner: error 0.875 C
   (0.875 C with mismatch), trim step 3.911 mV, span 120.26 mV, trim target 0.497 step, supply
   current 4.24 uA, model_error 1.125 C and top_code_error 0.875 C; probe_cout (1.44 pF) and
   probe_slope_error (1.05 C) are unchanged. Both planted faults of each configuration were
   caught.

Whole circuit
-------------

Counter never reset in co-simulation
   The whole-circuit bench first held rst_n low from time zero, which gives Icarus no falling edge,
   so the counter's registers stayed unknown and every window reported fewer than two edges. The
   bench now starts rst_n high and pulses it low.

Timestep too small on ibias at -20 C
   An ideal bench current into the bias diode left the node with no capacitance, and a -20 C
   transient stopped. The bench current now has a 1 GOhm output resistance and 50 fF of pin
   wiring, as a real reference does.

Start-up transient stalled at typical
   The whole-circuit start-up run stopped with a time step of 1e-19 s on the bias diode once the
   ring was running, at typical only; a larger pin capacitance and dropping uic did not help. A
   finer charge tolerance (chgtol 1e-16, abstol 1e-14) in the start-up deck lets it finish at
   every corner, at about three times the run time at fast_hot.

Trim search wandered at fast_hot
   The first trim prediction assumed S = 20 /V, while the probe's supply slope is 3 to 11 /V, so
   the predicted code was far off and the search ran out of rounds. The prediction now starts from
   the probe bench's measured S at typical.

Loop-gain break lost accuracy above about 40 kHz
   A linear two-pole loop with the bench's break (1e6 H from fb to fb_open, 1 F injection)
   read its crossover at 40 kHz with a phase of -180 deg, where 78.6 kHz and -128 deg are right:
   the inductor's branch equation, with a coefficient of 1e11 at those frequencies, spoils the
   matrix. A 1 Gohm resistor in its place kept the DC point and gave the right answer. The
   loop gain is now taken by double injection at fb, whose known answers tests/test_loop.py
   holds.

Hot rings measured before the regulator settled
   Each ring transient started from the DC point, where the held ring draws less than the running
   one, and ran 18 cycles. At 85 C that is 5.5 us, while the loop re-settles through the OTA
   mirror's slow pole for tens of microseconds, so the hot readings saw vprobe up to 16 mV low
   (typical, 85 C) while the DC point drifted only +3 mV from -20 to 85 C. The fast die, which
   settles differently, then read +4.0 C at 85 C against the typical curve. Each ring run now
   starts with a bench sink drawing the running ring's extra current (from the probe alone at the
   same vprobe) in the operating point, and with the gate and vprobe held there as initial
   conditions.

Start-up at the ladder's far ends ran past 30 minutes
   The start-up bench ran the fast die at the ladder's highest tap (0.86 V), where its ring runs
   about ten times faster than at its own trim point, and the bench did not finish within the
   run's 30 minutes. No trimmed die leaves its range, so the bench now runs the trimmed code and
   codes 0 and 31 of the trimmed range. A looser reltol (1e-3) for the start-up deck stalled it
   with a timestep too small on vref, so the deck keeps the configuration's 1e-4 and the bench
   may take 60 minutes.

Start-up at fast_hot ran past 60 minutes
   With the three start-up transients (trimmed code, codes 0 and 31) run one after the other, a
   fast_hot start-up bench took its 30 C trim search plus three transients of 12 to 15 minutes
   each, and a stand-alone run beside CI did not finish within the bench's 60 minutes. The three
   transients are independent, so the bench now runs them side by side, one ngspice thread each.

Loop gain taken at the ring's DC point
   The loop-gain run linearizes the circuit with the ring held at its DC point, where it draws
   about half of its running average (0.12 against 0.25 uA at typical, 30 C), so the pass gate
   and the loop gain were read at the wrong load. The bench now runs the probe alone at the
   regulated vprobe, takes the running ring's average current less its DC-point current, and
   draws that difference from vprobe with a bench sink in the loop-gain run.

DC sweep of every trim setting took minutes
   Stepping the trim pins with alterparam and reset re-read the circuit at each of the 128
   settings and took 140 s at typical. Altering the pins' sources directly takes 53 s, and
   benches that need no steps simulate 14 taps and interpolate the rest.

Counter image not found from a folder with capitals
   ngspice lowers the case of a d_cosim sim_args path, so every whole-circuit counter bench
   failed in a clone at a path with capitals. The benches now link the image into each run
   folder under its own lower-case name (counter.vvp, now cacrel_logic.vvp) and name it
   relatively.

Digital reference stopped the counter's co-simulation
   A reference clock from a d_source, in place of the analog pulse, left out the time points of
   the pulse's edges, but a typical counted run ended with "time reversal in Icarus Shim VPI" at
   the window's end. XSPICE handles the events that fall due inside an analog step before it
   solves the step, and backs them up when ngspice rejects the step; d_cosim cannot take Icarus
   back. The reference stays an analog pulse on the counter's input bridge, with which no run
   has shown the fault.

Register port from a d_source took Icarus back in time
   The top bench first drove cacrel_logic's register port (the N30 and D30 writes and their
   read-back) from a d_source vector file. The typical run counted, wrote, read back and
   converted correctly, but its log held three "time reversal in Icarus Shim VPI" errors, at the
   d_source's events of 560.5 and 860.5 ns, so the bench failed. It is the fault of the digital
   reference above, with only five events in the run. The register pins that move are now PWL
   sources of 1 ns edges on the logic's input bridge, and the pins that stay low are tied to
   the bridge's low node.

Logic and measurement
---------------------

Reset never reached the counter in the first testbench
   ``rst_n`` started at 0, which creates no event, so the asynchronous reset never fired. The
   testbench drives it from unknown to 0.

``$isunknown`` reported unknown outputs that were all known
   With Icarus 13, ``$isunknown`` on a concatenation returned true although every bit was 0 or 1.
   The testbench compares the reduction XOR of the outputs with ``1'bx``, and still fails when the
   reset is left out.

Icarus takes no array parameter
   ``rtl/master_curve.svh`` holds the table as one 256-bit localparam with L[k] in bits
   ``[16k +: 16]``.

Window testbench started three cycles late
   The RTL-against-emulation testbench counted reference edges after the reset delay. It now
   places the start pulse at an absolute time.

Conversion search was larger than the divider
   The first cut of ``rtl/convert.sv`` searched the master curve through nested multiplexers, read
   L[k] and L[k+1] through two more and checked that the curve rises with 15 comparators: 6,013
   generic cells in Yosys. The search now takes its four steps one a cycle through one read port,
   and the rising check runs while the divider works: 3,622 cells, later 3,566.

A curve read written as a loop came out larger
   A 16-way read of the curve written as a loop gave 2,171 cells against 1,877 for the indexed
   part select, so ``convert.sv`` keeps the part select. In the register file the loops came out
   smaller and stay.

A missing default is no latch to Yosys
   Through ``read_slang`` a case without a default became a logic loop, not a latch, so
   ``synth -latches error`` alone passed it. ``make synth`` also runs ``check -assert``, and a test
   applies a planted missing default to a copy and expects the synthesis to fail.

Yosys took a broken script line as a command
   A backslash and newline inside the quoted script of the make recipe reached Yosys as part of a
   command. The script is now a make variable on one logical line.

Latency counted from the wrong edge
   The conversion testbench first counted the latency from the edge after start, not from the
   counter's done. The testbench was mended and the RTL left as it was.

``$isunknown`` on a concatenation, again
   The logic bench first tested the outputs with ``$isunknown`` on one concatenation, and Icarus
   13 counted 384 unknown cycles in every window although every bit was known. The testbench now
   tests each output on its own.

Model enabled from time 0 never toggled
   The probe model timed its first half period from its assigned frequency, which is still 0 Hz
   before the continuous assignments first run, so a model whose enable was tied high from time 0
   waited forever. The half period is now worked out from the inputs in the timing loop itself,
   and a test ties enable high from time 0.

Calibration overflow case did not overflow
   At dmax = 520 each window's D is about one probe period short of dmax, so eight windows sum to
   about 4,088 and fit the 12-bit D30. The case's own check that it reached an overflow failed it,
   and it now uses dmax = 600.

Typed model parameters read warm at the cold end
   The logic bench's own tests first used the plain typed set (ln f = a - b/T), which gives 0.235
   of the 30 C frequency at -20 C where the master curve has 0.196, so it read up to 4.8 C warm
   there. The tests now use a typed set fitted to the master curve, and one test keeps the plain
   set's miss at -20 to 0 C as a known answer.

One wrong code was reported in every later case
   The bench first judged a held code against the code the arithmetic expected, so a single wrong
   conversion under the planted fault was listed again in unrelated cases. A held code is now
   judged against the code the logic last showed.

Linearity picture's title clipped
   With the command, the commit and the date on one line the title was wider than the
   700-pixel picture. The run now goes on a second title line.

Frequency plot's log axis hard to read
   matplotlib labelled the axis in powers of ten and crowded the minor labels near 1 MHz. The
   axis now has plain labels, with minor ticks at 2 and 5 only.

A plot test expected the wrong frequency
   The fake run folder has 1.1 MHz at 30 C, so 50 C is 2,200 kHz, but the first version of the
   test expected 2,000 kHz. The test was wrong and the script right.

The plot tests' run folder was never committed
   .gitignore's ``spec/``, meant for the folder that ``signoff sim`` leaves at the root, also
   matched tests/cases/datasheet_run/spec, so the fake run's logs stayed out of the commit and
   the tests failed in a clean checkout. The pattern is now anchored to the root (``/spec/``).

Logic flow
----------

``python3 -m cacrel.flow`` (the bench flow and ``make flow``) takes the conversion logic through
the kit's stock ORFS flow and then reads the final layout in OpenROAD sessions of our own: one
library a session for the slack, the detailed router's DRC and the antenna check, and the power
of one conversion from a gate-level Icarus run.

The power testbench never left reset in the RTL
   With rst_n held low from time 0 there was no falling edge and no probe_clk edge in reset, so
   the RTL's probe counter stayed unknown and its window ended in error with N = D = 0, while
   the cell models reset on the level and converted. rst_n now starts high, falls at the first
   ref_clk falling edge and is held for 12 cycles, longer than a probe period, and the bench
   fails unless the netlist's conversion equals the RTL's.

Synthesis merged registers that the SDC named
   probe_gray[12] was merged into probe_binary[12], and the counter's ref_clk reset synchronizer
   into the top's. The SDC therefore picks the crossing by its 13 capture pins
   (gray_meta*/D) and stops if it finds another number, and there are four reset synchronizer
   flip-flops, not six.

rst_n had no input delay
   check_setup flagged rst_n. It now has 0 ns against ref_clk, so its 10 ns release bound has a
   start point.

Drivers without parasitics
   78 drivers had no parasitics, every one a clock-tree dummy load with a floating output. The
   timing session now fails only on unannotated drivers of loaded nets, and reads each pin's own
   net, because get_nets -of_objects on a floating pin warns (STA-0101).

Lower utilization gained little
   CORE_UTILIZATION 30 with PLACE_DENSITY 0.5 cut detailed routing by 18 s (206 s against
   224 s) for a larger die, so the flow stays at 40 %.

Icarus warnings on the cell models
   Icarus prints "sorry: ifnone with an edge-sensitive path" for the kit's cell models. These
   are specify paths, unused without -gspecify, and the compile succeeds.

valid read after its pulse
   The power testbench first read valid after its one-cycle pulse had ended. It now samples it
   when the pulse is detected.

The logic draws a hundred times the analog current (open)
   One conversion costs 23.7 nJ in the logic (794 uW over 29.9 us at typical) against about
   150 pJ in the analog part. The clock network takes 50.2 % and the flip-flops' internal power
   48.5 %, because every one of the 683 flip-flops, the 256 of the master-curve bank among them,
   is clocked at 10 MHz. Gating the curve bank and the divider would cut most of it, but the
   platform marks its clock-gate cells as don't-use, so the flow leaves them out.

Probe model
-----------

A linear regulator drift left 1.7 % of model error
   With vprobe = vref G (1 + lambda (T - T30) + rho (vdda - 1.2)) the model bench gave
   f_error_pct = 1.02 % at typical and 1.73 % at fast_hot, worst at -20 C. The regulator's offset
   grows steeply above 30 C (fb - vref is 1.10, 1.30 and 3.39 mV at -20, 30 and 85 C at typical
   with no load), so a straight line in T left 1.4 to 2.2 mV. A square term lambda2 (T - T30)^2
   leaves 0.32 to 0.35 mV, and the error is 0.165, 0.335 and 0.260 % at typical, slow_cold and
   fast_hot. Extra probe terms (dv^2 T and dv T^2) cut the grid residual from 0.30 to 0.07 % at
   typical but not the error at the check points, so they were left out.

KLU lost one operating point of the 128-setting sweep
   At slow_cold, range 1 code 0 at 1.2 V fell back to a transient operating point with vprobe at
   7 mV, and the existing fallback check stopped the run. The sweep now runs one deck a range, and
   a range whose KLU run fails is run again on the default solver. All 128 settings take about
   1.5 minutes with KLU and 2.5 minutes on the default solver. The run logs put stderr after
   stdout, so a log does not show which operating point fell back; a rerun with both streams line
   buffered into one showed it.

The model's error search spent half a minute counting windows
   model_error_c judges 633 frequencies with eight reading phases and eight calibration offsets,
   and each reading window was counted again for every offset: 34 s of the typical run. Each
   window is now counted once (4 s).

Crossings
---------

``make crossings`` runs each block's shortest bench once, outside CI, at the crossings of the
specification's ranges: slow_cold_high (ss, 1.32 V, -20 C, worst-case passives), fast_hot_low
(ff, 1.08 V, 85 C, best-case passives), fast_wcs (ff, 1.20 V, 30 C, worst-case passives) and
slow_bcs (ss, 1.20 V, 30 C, best-case passives). The run below was made on the regulator with
150 um^2 ladder segments and a 0.2 pF load capacitor, before the ring runs were warm-started;
the benches were started one by one in parallel with ``signoff sim mk/crossings.toml BENCH
--corner NAME``, which is what the make target runs in one call.

==============  =======  =======  ======  ===========  =========  =======  ======  ======
crossing        PM min   gate     step    span         kick, mV   growth   swing   iq
                (deg)    margin   max     (mV)                             margin  (uA)
                         (mV)     (mV)                                     (mV)
==============  =======  =======  ======  ===========  =========  =======  ======  ======
slow_cold_high  48.1     228      3.902   120.73       6.5        39       588     4.44
fast_hot_low    58.6     212      3.899   120.16       4.0        42       431     4.03
fast_wcs        51.6     118      3.903   120.49       5.9        29       486     3.52
slow_bcs        57.1     190      3.908   120.74       5.2        50       526     5.49
==============  =======  =======  ======  ===========  =========  =======  ======  ======

Every figure met its row except the phase margin at slow_cold_high (48.1 deg light, 48.6 deg
heavy, -20 C) and C_out (1.2 to 1.34 pF everywhere, open). The supply current is judged at
typical alone; at slow_bcs (0.83 V of vprobe on a ladder of about 300 kohm at the best-case
sheet) it rises to 5.49 uA. f(85 C)/f(30 C) stayed at 3.01 to 3.05, and the shifter moved the
ring by at most 0.015% over the supply.

Phase margin at ss, 1.32 V, -20 C
   The slow die at the top of the supply sits at a higher gate, where the pass device's gm and
   so the crossover rise while the output pole stays, and the margin fell to 48.1 deg. 100 um^2
   ladder segments and a 0.05 pF load capacitor lower C_out from 1.25 to 0.83 pF and give
   54.3 deg there (``signoff sim mk/crossings.toml ldo_ac --corner slow_cold_high``). The case is
   kept as the project row ldo_pm_high_supply.

Layout
------

The three layout scripts are run by ``make layout`` and used by signoff/probe.toml,
signoff/ldo.toml and signoff/cacrel.toml; the drawn blocks' schematics carry no estimated wire
loads, and Cc is 16 units as drawn.

Kit MOS via pads failed Metal2 spacing
   With the generator's own source, drain and gate vias, the small mux and inverter devices of
   ldo_pass failed M2.b and the Metal1 and Metal2 minimum area. The devices are now generated
   without vias, and the scripts draw them.

Bare via squares failed the overlap rules
   A via painted as a 0.3 um square gave the metals no enclosure past the cut in Magic. Each via
   is now a 0.2 um cut inside 0.3 um pads (TopVia1 0.62 um inside 1.64 um).

TopMetal1 strap too close to the Cc plates
   The first strap over the Cc array's tabs sat 1.1 um from the unit plates (TM1.b asks 1.64 um).
   It now runs 0.6 um higher, and the tabs reach up to it.

Corners of the n-well tie ring failed M1.c1
   Painting the ntap contact box left Metal1 flush with the corner contacts of the OTA's tie
   ring. The Metal1 is grown by 0.07 um together with the n-diffusion.

Tcl procedures that shadowed built-ins
   Procedures named switch and place replaced Tcl's switch and Tk's place and broke the kit's
   generator code. They are named muxswitch and putcell.

Gate area counted as wiring
   Magic's extraction with the kit's rules counts the poly over each channel as capacitance to the
   substrate, 24.3 fF on a lone 24/10 um nMOS, which the transistor model already holds. About
   520 fF of the OTA's 751 fF of extracted wiring is the mirror's own gate (2 % of its 25 pF),
   so runs on the extracted OTA count that part twice. No layout change avoids it; it is open.

Phase margin lost on the first extracted regulator core
   ldo_stability gave 48.9 deg at slow_cold, -20 C on the first extracted ldo_pass and OTA,
   against 55.7 deg on the schematic in the same bench (signoff sim of ldo_block at that corner,
   range 3, code 19). The crossover hardly moved (59.6 against 61.3 kHz); C_out at the crossover
   rose from 0.81 to 1.25 pF. An AC run of ldo_pass alone at 60 kHz (vprobe driven at 0.82 V,
   range 3, code 19, ss, -20 C) put 1.154 pF at vprobe extracted and 0.713 pF on the schematic.
   Dropping the extracted capacitances class by class gave 0.929 pF without those of the
   first-level mux nodes, 1.096 pF without the floating nets of the rhigh bodies and 1.124 pF
   without the code tree's; the rest, about 0.14 pF, is on the taps' own lines. Each first-level
   node is a third of a millimetre of Metal3 with about 8 fF to the substrate, and the range0
   polarity turned on the first-level switches of two ranges at once, so the 32 nodes of the
   unselected range hung on the ladder too, at a higher tap fraction than the selected ones.
   Fix: a one-hot range decoder (four NOR2 in the pin bank) drives the first level, so only the
   selected range's switches are on; the path from tap to fb still has seven switches. Extracted
   ldo_pass alone: 0.996 pF in the same AC run; ldo_block at slow_cold, -20 C: 50.97 deg light,
   52.3 deg heavy, C_out 1.09 pF. The margin over the 50 deg is about one degree; the next steps
   would be the taps' lines (shorter, or on a higher metal) and the tracks on Metal5.

Phase margin at 1.32 V on the extracted core (open)
   With the range decoder in, ldo_pm_high_supply (slow die, 1.32 V, -20 C, signoff sim of ldo_ac)
   gave 48.97 deg against 50 deg, with C_out 1.10 pF; the schematic gave 54.3 deg. This is the
   first recorded attempt on the extracted core (the decoder); the row stands in signoff/pending.

Whole-circuit runs 3.5 times slower on the extracted ldo_pass
   A ring transient of the whole circuit at typical, -20 C took 253 s with Magic's extraction of
   ldo_pass against about 60 s on the schematic, so the master bench passed its 60 minutes and CI
   would have taken hours. Magic gives each of the 121 rhigh bodies a net of its own, with
   capacitors to its two taps and to the substrate and a 1e15 ohm resistor to ground; without
   those nets the same run took 72 s. scripts/fold_floating.py folds each such net into its
   neighbours by the star-mesh transform, which keeps every capacitance between the other nets,
   and the configurations simulate that netlist (make extract; signoff's extracted key). The
   folded run took 68 s and counted 214889.57 Hz against 214889.61 Hz unfolded; C_out of ldo_pass
   alone at 60 kHz is 0.995596 pF in both. The master bench's two tap sweeps now also run three
   rings at a time each.

Trim bench found no ladder segment in the extracted netlist
   In the CI run of the extracted blocks every run of the trim bench stopped with "no ladder
   segment above tap 0 in the netlist": the step-margin figure read each segment's drawn size from
   the simulated netlist by its schematic name (XRseg0, ...), and the extraction names its
   devices X0, X1, and so on. The bench now reads the sizes from cells/ldo_pass.sp, which lvs
   holds to the drawn ones within 1 %. No CI run has followed the fix yet.

``make`` in a fresh clone stopped for want of the probe and OTA layouts
   ``make`` built ldo_pass's GDS for its extraction only, so in a fresh clone the top bench
   stopped after 13 s with "layout of ota: there is no file build/gds/ota.gds": the cacrel
   configuration simulates the drawn probe and OTA too. ``make`` now draws every block first
   (``make layout``, about 10 s).

CI time
-------

CI passed its two hours on the extracted blocks
   The clean-clone CI of 021b23b spent 125 minutes in the cacrel configuration's benches alone,
   and the whole of CI did not finish within the 7,200 s that it is given. The CPU time went to
   about 350 whole-circuit ring transients of 18 cycles (65 to 80 s each on the extracted
   ldo_pass, whose 302 transistors take two thirds of each step), to the DC vprobe of all 128
   trim settings in each of the 36 trim runs (128 operating points, 194 s a run), to the
   start-up bench (three 100 us transients a corner, up to 50 minutes at fast_hot), to three
   trim runs at the corners' own temperatures that repeated the 30 C runs for the cover rows,
   and to the four mismatch samples of the accuracy bench, which signoff starts last and which
   then ran alone for 42 minutes. The changes, each in its own note below: ring transients of
   14 cycles; the 128-setting DC in the nominal trim runs only; chgtol 1e-15 in the start-up
   deck; the cover rows at 30 C, where the bench trims anyway; the accuracy bench's sweep three
   rings at a time; and the mismatch accuracy row moved to ``make mismatch``, a recorded sweep
   outside CI. The clean-clone CI of 62b1042, with these changes, took 103 minutes: 83 in the
   cacrel configuration, whose last 37 minutes were the start-up bench at fast_hot alone on three
   of the eight cores, and 20 in the ldo and probe configurations after it.

Drawn blocks' configurations beside the whole sensor's
   To fill the cores that the start-up bench leaves idle, the ldo and probe configurations ran
   beside the cacrel configuration on two job slots (commit 5edd55c). Its clean-clone CI failed:
   the top bench at typical passed its 30 minutes, with up to 16 ngspice threads of CI and 15 of
   a ``make mismatch`` run at a lower priority on the 8 cores in its first half hour (in the run
   of 62b1042 the same bench took 23 minutes with 14 threads). The ldo spec also took 55 minutes
   on two slots against 12 on eight. The configurations run one after the other again, and the
   top bench has 45 minutes; no CI run has followed that change.

Model bench passed its 30 minutes
   The clean-clone CI of 5f5e11f took 113.5 minutes and exited 2. At every corner the model
   bench had not finished after its 30 minutes, beside the start-up benches, the flow and the
   ldo and probe configurations (load 18 to 19 on the 8 cores), so model and model_error gave
   no value and the planted fault pulldown_half_length could not be judged. On that host the
   ldo configuration took 1.8 times as long as in the CI of a0f9d17, and the probe's spec 2.9
   times. The model bench now has 60 minutes.

Ring transients cut to fourteen cycles
   A ring transient ran 12 cycles of growth and measured 6. In all 272 ring runs of the accuracy
   bench in the CI run of 021b23b, the frequency over cycles 10 to 13 lies within 0.15 % of the
   one over cycles 12 to 17 (95 % of them within 0.05 %); over cycles 6 to 9 it was up to 0.41 %
   off, at slow_cold, 30 C, 1.32 V, where vprobe still settles by 1.2 mV over the first 17 cycles
   (a 50 us run at that point: the period settles to 1e-4 from cycle 17 on), so ten cycles were
   not enough. A signoff sim of accuracy at typical with ten cycles moved the exact errors by up
   to 0.09 C. The master curve stays the one fitted from 18-cycle runs; the difference is under
   0.06 C. A coarser time step (100 points a cycle instead of 200) was also tried: 35 % faster,
   but the frequency moved by -0.14 % at 30 C, -0.10 % at 85 C and -0.004 % at -20 C, so the
   ratio to the trim point moved 0.13 % at -20 C, and 50 points a cycle stopped with a timestep
   too small on ibias; the step stays at 200 points a cycle.

DC of every trim setting in each mismatch sample
   The trim bench simulated the DC vprobe of all 128 settings in each of its runs, 194 s of its
   about 500 s, though only trim_target takes mismatch samples and that row needs the search
   alone. Mismatch samples (the bench reads the kit's mismatch libraries in its header) now search
   from the 17 sparse taps and print no ladder figures. A DC sweep over one code source with the
   pins as B-sources was tried instead and was slower: every point went through gmin stepping,
   as the separate operating points do.

Start-up deck with a finer charge tolerance than it needs
   The start-up deck ran with chgtol 1e-16 against stalls on the bias diode. At the highest code
   of the trimmed range, 1e-15 took 20,499 steps at typical (32,634 with 1e-16) and 5,513 at
   slow_cold (7,875); the kit's default 1e-14 stalled at typical at 24.7 us with a timestep too
   small on ibias. The settle times moved from 45.13 to 44.32 us at typical and from 47.43 to
   47.37 us at slow_cold; the final sample, which sits at a random phase of the ring's ripple,
   moves the figure by up to 2 us when the run's end moves by a few microseconds.

Mismatch accuracy run stopped at its time-out
   The first ``make mismatch`` (tree of 5edd55c) ran at low priority beside a clean-clone CI
   run, with its five accuracy runs three rings at a time. The nominal run and samples 2 and 4
   gave 0.4375 C (supply sensitivity 1.83, 1.84 and 1.92 C/V); samples 1 and 3 passed the
   bench's 60 minutes and gave no value, so the row stands unmeasured in that run. The cause is
   the shared machine, not the bench: the same five runs took 22 minutes alone (signoff sim of
   the accuracy bench with ten-cycle rings). A rerun on an idle machine is open.


Probe-alone rings cut to eleven cycles
   The probe-alone decks ran 14 cycles of growth and measured 6. On an ideal vprobe the ring
   grows about forty times a cycle from its kick, so it is at full swing within two cycles. Rings
   of 40 cycles at typical on 0.6307 V (signoff sim of a scratch bench, 30, 85 and -20 C) put
   every period from the third on within 0.4e-4 of the mean of the last ten, so 5 cycles of
   growth and 6 measured move the frequency by less than 1e-4 (under 0.01 C). A probe-alone ring
   takes 5 to 6 s instead of 9.

KLU for the regulator's operating points
   The operating points of the extracted ldo_pass went through dynamic gmin stepping at each
   setting, about 1.6 s each. With ``.option klu`` the same 17 taps took 16.6 s against 32.4 s and
   gave the same vprobe to the last printed digit; a 65 us whole-circuit ring at -20 C took 88 s
   against 102 s, with the frequency within 4e-6. The whole-circuit and regulator decks now use
   KLU; the loop-gain deck keeps the default solver. ``.option noopiter`` alone saved a fifth and
   was not kept.

KLU left a held-ring operating point on a transient fallback
   In the clean-clone CI of 55b4f2a the ldo configuration's steps bench (the whole circuit with
   the ring held, all 128 settings) printed ldo_trim_step = 678 mV at slow_cold: with KLU, gmin
   and source stepping failed at range 2, code 16, ngspice fell back to a transient operating
   point and gave a wrong vprobe without an error. With the default solver the same run gave
   3.894 mV and 120.31 mV, as before KLU. That sweep keeps the default solver, and every DC run
   of the benches (the held-ring sweeps and the block runs' regulator) now fails when an
   operating point took the transient fallback. No block-run regulator deck took it in that CI.

Counted run of the top bench past 45 minutes at slow_cold
   The top bench counted the whole circuit at a fixed 2 ns step from a cold start, with the
   window opened after ten ring cycles. That is 73 us at slow_cold, which had not finished after
   45 minutes, and 35.7 us at typical, which took 12.5 minutes for 41,203 time points. A Newton
   iteration of the whole circuit costs about 7 ms with ngspice's own solver (2,248 equations,
   most of them in PSP transistors), so the run time follows the time points. The 2 ns was not
   the only thing that set them. The reference pulse's four breakpoints a cycle, through its
   1 kOhm, 10 fF pin, took about 50 points a reference cycle, the shifter's two fast edges take
   about 60 points each, and ngspice sets trtol to 1 instead of 7 in a circuit with XSPICE
   devices. The counted run now:

   - starts the ring from its DC point with the regulator at the running ring's load, taken from
     a block reading at the corner as in the other whole-circuit rings, and opens the window
     after four cycles. The ring swings fully in its first cycle (0.22 V on the kicked node at
     typical, from the 10 mV kick), and the bench prints the kick and that growth.
   - drives the counter's ideal input bridge straight from the reference source, which takes a
     third of the time points at each reference edge.
   - solves with KLU, which takes exactly the time points of SPARSE (on a 3 us run at fast_hot
     every probe edge agreed within 0.1 ps) in two thirds of the time.
   - takes 200 points a ring cycle as its largest step, as the ring transients do, but no step
     finer than the former 2 ns: 4.6 ns at typical, 22.9 ns at slow_cold and 2 ns at fast_hot.

   ``signoff sim signoff/cacrel.toml top_step --corner NAME --samples 0`` runs the counted run
   both ways from the same start, first as before (2 ns, the reference through its pin) and then
   as the top bench does. At fast_hot the two differ only in the reference's pin. Run times are
   from the run folders' file stamps, each run on the machine beside one other ngspice thread.

   ==========  =======  ===  ===  =========  =========  ==========
   corner      step     N    D    f_sim      count      run time
                                  (MHz)      error (%)  (min)
   ==========  =======  ===  ===  =========  =========  ==========
   typical     2 ns     27   246  1.09877    0.110      8.5
   typical     4.6 ns   27   246  1.09864    0.098      5.1
   slow_cold   2 ns     4    184  0.218112   0.330      10.4
   slow_cold   22.9 ns  4    184  0.218152   0.349      3.5
   fast_hot    2 ns     87   254  3.43413    0.260      11.2
   fast_hot    2 ns     87   254  3.43413    0.260      11.0
   ==========  =======  ===  ===  =========  =========  ==========

   N and D are the same in each pair. The window's first and last probe edges, which set them,
   lay 15.6, 16.3 and 16.5 ns from a reference edge, and the probe edges moved by at most 3.2,
   7.9 and 0.04 ns between the two runs (typical, slow_cold, fast_hot). At typical one of the 28
   edges inside the window passed a reference edge, which leaves N and D alone (the typical
   margins come from that run's waveforms, read with the bench's own functions after the run).
   A top run, with its 30 C trim search and block reading of about two minutes, now takes about
   7 minutes at typical (8 to 9 in a fresh clone's ``make``, beside other runs), 6 at slow_cold
   and 13 at fast_hot. There the step stays at 2 ns, and the 87 ring cycles of the window cost
   about 7 s each, set by the shifter's edges and not by the step.

   Three things were tried and dropped. trtol 7 (ngspice's xtrtol variable) with a 20 ns step
   moved f_sim by -0.17 % at typical (N and D held) and by -0.95 % at fast_hot over the first ring
   cycles. Coarser steps at fast_hot gave no speed, because the edges set the steps there, and
   moved f_sim by -0.10 % at 100 points a cycle and -0.28 % at 50. A digital reference from a
   d_source stopped Icarus (Whole circuit).

   The warm start moved the figures at typical. The cold start had counted f_sim = 1.1021 MHz
   (N 27, D 245, f_count 1.1020 MHz), where the warm one counts 1.0988 MHz (f_count
   1.0976 MHz) against 1.0976 MHz of the trim's block reading at 30 C. The cold start measured
   the ring before the regulator had settled at the running load, as the hot ring transients
   once did, so it read 0.4 % high.

Conversion logic in the counted run
   The top bench now runs cacrel_logic in place of the bare counter. After reset the register
   port writes N30 and D30, the sums of eight windows of the corner's trimmed ring at 30 C as the
   counter would take them, reads them back, and the run goes on 45 reference cycles past the
   window so that valid or error, 41 cycles after the window's end, falls inside it. That adds
   3.5 us of ring to every run. Each run below was a ``signoff sim`` of the top bench beside
   one other ngspice run on the machine, the former bench from a clone of the commit before the
   change (9dad437), with times from the run folders' file stamps.

   ==========  ===========  ============  ==========
   corner      simulated    counted run   bench
               (us)         (s)           (s)
   ==========  ===========  ============  ==========
   typical     30.2, 33.7   135, 152      179, 196
   slow_cold   44.9, 48.4   91, 99        137, 144
   fast_hot    27.8, 31.3   254, 284      300, 330
   ==========  ===========  ============  ==========

   Each pair gives the former run first. The counted run's time grows about as its simulated time
   does (by 12, 9 and 12 % against 12, 8 and 13 %), so the bench takes 17, 7 and 30 s more. N and
   D did not move. The register pins' edges and the longer run change the time points, so f_sim
   moved by at most 6e-6 of itself (count_error_pct 0.098297, 0.348537 and 0.26025 % before,
   0.098245, 0.349096 and 0.260193 % now).

   The three runs gave the codes 114, 0 and 241 (29.875, -20 and 85.4375 C), each equal to the
   arithmetic's code for the same counts.

Start-up transients ran 100 us each, side by side
   The start-up bench ran three 100 us transients (the trimmed code and codes 0 and 31 of the
   trimmed range) side by side, judged against their last sample. At fast_hot each took about 30
   minutes, since at code 31 the fast die's ring runs near 7 MHz, and the bench set CI's critical
   path. The bench now runs the trimmed code and the ldo_ac loads (code -3 and +3 inside the
   range) one after the other, judges each against the DC vprobe of the regulator with the running
   ring's mean current drawn (a block reading at the corner), and ends each run at the first check
   (every 1 us) where vprobe has held in the 1 % band for 12 us with its mean error shrinking on
   one side of the final value. After the ramp vprobe rings about its final value with a period of
   32 to 44 us and each half period 4 to 13 times smaller than the one before, so a quarter period
   inside the band with a shrinking error means it has entered the band for good. At slow_cold the
   three runs ended at 66 to 69 us with settle times of 43.6, 45.3 and 46.5 us; at fast_hot the
   trimmed code's run ended at 62 us with 39.1 us and took 13.6 minutes, and the bench 40 minutes
   beside four other runs. ``signoff sim ... startup_full`` runs the same transients to 100 us
   against the same final values.

Start-up deck tolerances
   To shorten the fast_hot start-up runs, looser tolerances were tried in the start-up deck.
   reltol 5e-4 took 5,630 time points for the first 30 us at fast_hot where 1e-4 took 10,437 (192
   against 285 s) and moved the settle time from 39.08 to 39.13 us, with trtol 20 as well 2,406
   points (132 s) and 38.84 us. reltol 5e-4, alone or with trtol 20, stopped at typical and at
   slow_cold with a timestep too small on ibias, about 20 us after the ramp, and trtol 20 alone
   stopped at typical the same way, so the deck keeps the configuration's tolerances.

The start-up bench at fast_hot ended CI by itself
   In the clean-clone CI of 8a32ac6 (38.0 minutes) every bench run of the cacrel configuration
   had ended by 1,420 s except the start-up bench at fast_hot, which started at 533 s and ran its
   three transients one after the other (8.1, 6.5 and 6.3 minutes) until 1,843 s, while most
   cores stood idle. The bench now runs them side by side, each ngspice on one thread, and still
   ends each at its own hold check. Alone on the machine ``signoff sim ... startup --corner
   fast_hot`` then took 7.4 minutes, the three transients 6.0 to 6.5 minutes each, with the same
   figures to the last digit (settle times 39.084, 38.470 and 39.615 us). In the clean-clone CI
   of 7411cf6 the bench took 784 s at fast_hot (1,310 before), the rows 1,526 s against 1,846, and the whole
   CI 32.8 minutes against 38.0.

CI doubled with the start-up rows at both temperature ends
   The clean-clone CI of 61469cc took 75.3 minutes against 32.8 for 7411cf6. The rows
   startup_hot and startup_cold added four start-up benches, each a trim search and three
   transients side by side (one hot transient took 14.6 minutes beside seven other runs), and
   signoff started them after every other row's runs. The cacrel rows (3,447 s) and the ldo
   configuration beside them (rows 1,514 s, then its planted fault trim_bits_reversed, which runs
   the 128-setting held-ring sweep at three corners one after the other, 1,926 s) ended
   together, and the planted fault pulldown_half_length then ran the model bench at three
   corners on three of the eight cores for 958 s.

   Tried and not kept: reltol 1e-3 in the start-up deck. At typical, 85 C it took 6,887 time
   points instead of 23,857 and gave the same settle time (14.98 against 15.05 us), but at ss,
   85 C, 1.08 V it stopped at 33.4 us with a timestep too small on ibias, as 5e-4 had
   (Start-up deck tolerances).

   Changes, each run against the code before it on the same drawing:

   - the rows startup_hot and startup_cold come first among the project rows, so signoff starts
     their runs right after those of the locked rows;
   - the held-ring sweep runs as four decks of 32 settings side by side. Every operating point
     of it starts with gmin stepping anyway, and the ldo configuration's steps bench at typical
     gave the same 128 values to the printed digit, in 2.6 minutes against 8 to 11 beside other
     runs;
   - the model bench runs its probe grid as four decks and its four ranges of regulator runs
     side by side: at typical every one of its 89 log lines was the same, in 564 s against 912 s
     (the two ran together, beside two start-up transients).

   The clean-clone CI of 07a8345, with these changes, took 4,843 s (80.7 minutes) and failed on
   two runs. The ldo configuration ended after 1,723 s of spec and faults (3,442 s before), but
   its four-deck sweeps ran beside the cacrel configuration's first runs, the 8 cores carried a
   load of 15 to 18, and the cacrel rows took 4,056 s (3,447 before). The flow bench passed its
   30 minutes there, and one mismatch sample of the accuracy bench stopped on a KLU operating
   point that fell back to a transient one (next note). So the CI is bound by the cores, and
   splitting a bench only helps where cores stand idle, which is at the planted faults' runs.
   The sweep and the model bench now take two decks at a time, which keeps the three model
   benches of the planted fault within the 8 cores. The clean-clone CI of 2572051 took 4,675 s
   (77.9 minutes): cacrel rows 3,737 s and faults 790 s, ldo rows 1,176 s and faults 1,505 s,
   every row's figure the same as in the CI of 07a8345, and mismatch sample 2 measured through
   the default solver. It failed on the flow bench alone: that commit gave it 20 minutes, on a
   reading of signoff's patience as a factor on a bench's minutes, which is less than the
   default 30 that the bench had already run past in the CI of 07a8345. The flow bench now has
   60 minutes. ``signoff sim`` of the flow bench after that change took 15.7 minutes beside the
   CI's planted-fault runs and gave setup slack 9.549 ns, hold slack 0.111 ns and no violation,
   as in the CI of 61469cc.

KLU's transient fallback in a mismatch sample
   In the clean-clone CI of 07a8345 the accuracy bench's mismatch sample 2 at typical stopped:
   in its regulator deck of 42 operating points, KLU's gmin and source stepping failed at one
   point (-20 C), ngspice took a transient operating point and gave vprobe 0.5897 V where its
   neighbours read 0.629 V, and the bench's check of the log stopped the run. The same deck on
   the default solver converged at every point, and gave 0.629213 V there and the other 41
   values to the printed digit. A block-level regulator deck now runs once more on the default
   solver when KLU fell back to a transient point; a fallback there too still stops the bench.

Block-level sensor figures
--------------------------

The accuracy, trim and master benches take vprobe from the regulator at DC (bias, ota and
ldo_pass, with a bench sink drawing the running ring's mean current) and the frequency from the
probe alone on that vprobe, with the shifter on the same vdda. A reading runs the regulator with
the sink at a first guess, the probe there, and the regulator again with the ring's current; the
ring runs again only where vprobe moved by more than 20 uV. The regulator's output resistance at
30 C is about 700 ohm, so a guess 0.1 uA off moves vprobe by 70 uV. The trim search starts from
the running current at the target that each process showed (0.17, 0.25 and 0.35 uA at ff, tt and
ss), and each later reading from the one before; the sweeps of the accuracy bench scale the trim
reading's current by the expected frequency. In the accuracy runs at the three corners and in
two mismatch samples no sweep point ran its ring twice (the largest move was 18 uV). For the
ladder's steps and span the sink follows vprobe, exponentially through the trimmed reading and
its neighbours: with a fixed sink the span at typical read 120.81 mV, with the following sink
120.48 mV, since a higher code draws more ring current and the regulator gives a little back.

Kick capacitor slowed the probe-alone ring
   The probe-alone decks kicked ph_a through 1 fF from a 0.1 V step, and the capacitor stayed on
   the node for the whole run. At slow_cold on 0.8344 V it slowed the ring by 0.906 % at -20 C,
   0.844 % at 30 C and 0.691 % at 85 C against the same kick charge (0.1 fC) from a 1 ns current
   pulse, which leaves nothing on the node once it ends. The whole circuit has no such capacitor.
   Every probe-alone deck now kicks with the current pulse, and the master curve was refitted.

Whole-circuit check knocked the regulator off
   The first accuracy run at slow_cold printed block_vs_whole_c = 0.185 C against 0.1 C and no
   figure. Its whole-circuit rings started at the DC point with the 10 mV kick and the regulator
   warm-started at the running ring's mean current, and ran 14 cycles. The 30 C ring ran 0.34 %
   faster than the block run, with vprobe 377 uV above the block's DC point and still falling by
   40 uV a cycle. The ring's growth from its kick knocks the regulator's slow loop, which takes 20
   to 40 us to recover: a 50-cycle whole ring at typical, 30 C, read +0.24 % against the block
   over cycles 2 to 6, +0.12 % over cycles 10 to 14, and +0.057 % from cycle 20 on, with vprobe
   within 2 uV of the block's DC point. So the check mostly measured the whole ring's own
   recovery. The check rings now start in the limit cycle: the probe's and shifter's nodes at the
   last step of a probe-alone ring on the block vprobe, and the pass gate and vprobe at an
   operating point with the ring held and a sink drawing its extra running current. They run 4
   cycles and measure 4. A 130-cycle ring started this way at slow_cold, 85 C, 1.08 V (the
   largest ring current, 1.06 uA) stayed within 36 uV of the block vprobe and ended 3 uV from it,
   and its frequency was +0.036 % over cycles 0 to 8 and +0.053 % (within 0.004 %) from cycle 16
   to 128, so the short ring reads 0.02 % (about 0.01 C) low at the worst. The accuracy bench at
   slow_cold then printed 0.052 C and 0.103 C/V. What remains is the ring's frequency on the real
   regulator against an ideal source, +0.05 to +0.12 %, mostly common to both ends of the ratio.
