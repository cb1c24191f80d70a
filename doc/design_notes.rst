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
   The budget asks for 61 dB at fast_hot; the five-transistor OTA gives 42 to 44 dB, because the
   lv nMOS mirror's intrinsic gain stays under 80. vprobe moves by up to 3 mV from 1.08 to 1.32 V.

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
   matrix. A 1 Gohm resistor in its place keeps the DC point and gives the right answer; the
   test in tests/test_loop.py holds it.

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
   folder as counter.vvp and name it relatively.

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
