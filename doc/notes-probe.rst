Probe and shifter notes
=======================

The probe is a ring of five ratioed nMOS stages on vprobe. Each stage has a pull-down of
W/L = 2/2 um and a diode-connected pull-up of 0.25/50 um, both bodies on vssa. The pull-up is
long and narrow so that it sits in moderate inversion at the trip point while the pull-down stays
weak, which lifts the stage gain well above the 1/n limit of two weak devices. Falling edges are
fast and the period is set by the pull-ups charging the ring nodes. ph_a and ph_b are the outputs
of stages 4 and 5.

The shifter compares ph_a with ph_b in a pMOS pair (1/0.5 um, well on its own tail, on cmp_tail)
with an nMOS mirror load. A common-source nMOS (2/0.5 um) follows, and its drain is gain_tail,
loaded by the bias block's pMOS mirror output of 0.25 uA, so it swings from vssa to vdda. A long
inverter (shifter_inverter) and a short one give probe_clk, which rises once a cycle on the fast
fall of ph_a.

Figures below come from ``signoff sim signoff/cacrel.toml probe`` and ``shifter`` on schematic
transistors, with the probe on an ideal vprobe and the shifter as its load. Until the bias block
exists, the benches feed cmp_tail and gain_tail from bench pMOS mirrors on ideal references.

Stage DC transfer
-----------------

The bench takes the stage gain as the low-frequency ratio v(n2)/v(n1) of the ring at its DC point,
with a small AC current on ph_a. That is the slope of the DC transfer of one stage, loaded by the
next stage, at its trip point. The smallest of the four stages that the injection leaves alone is
printed; the stages agree to 0.1%.

============  =========  ======  ========  ==========
corner        vprobe V   trip V  gain      note
============  =========  ======  ========  ==========
typical       0.625      0.168   3.22
slow_cold     0.625      0.223   2.35
slow_cold     0.565      0.207   1.91      lowest code
fast_hot      0.625      0.104   3.19
============  =========  ======  ========  ==========

The plot of the transfer curves (doc/probe_transfer.png) is not made yet, since matplotlib is not
installed on this machine.

Operating point
---------------

We chose vprobe = 0.625 V as the mid code, because it gives 1.00 MHz at 30 C typical with the
shifter attached. Code 0 then sits near 0.565 V and code 31 near 0.685 V, inside the allowed 0.45
to 0.75 V, and the lowest code still has a stage gain of 1.91 at slow_cold.

=====================  ==============  ==============  ==============
figure                 typical         slow_cold       fast_hot
=====================  ==============  ==============  ==============
f at vprobe 0.625      1.000 MHz       0.484 MHz       1.708 MHz
S = d ln f / d vprobe  3.49 /V         5.35 /V         2.18 /V
C_out at vprobe        0.230 pF        0.188 pF        0.261 pF
probe current          0.432 uA        0.245 uA        0.604 uA
kick, early, late pp   3.7, 127, 277   4.7, 42, 286    3.0, 131, 220
=====================  ==============  ==============  ==============

The kick and amplitudes are in mV. The probe current at 25 C typical is 0.432 uA.

vprobe for 1.00 MHz at 30 C is 0.742 V at ss, 0.625 V at tt and 0.506 V at ff.

Frequencies over temperature at vprobe 0.625 V (typical) are 0.811 MHz at -20 C, 1.000 MHz at
30 C and 1.221 MHz at 85 C. Trimmed to its own 1 MHz point, ss at -20 C runs at 0.848 MHz and ff
at 85 C at 1.284 MHz, so the 100 kHz and 20 MHz bounds hold with a wide margin.

Shifter
=======

==================  ============  ============
figure              slow_cold     fast_hot
==================  ============  ============
inverter trip       480 mV        539 mV
swing margin        480 mV        539 mV
probe_clk / ring    0.99999       1.00001
f change, vdda      -0.0019 %     +0.0023 %
==================  ============  ============

The swing margin is the smaller of the two sides (the low side in both corners). The frequency
change is taken from 1.08 to 1.32 V at fixed vprobe and is far inside its share of 0.5%.

Design failures
===============

First sizing too fast and too hungry.
   The 0.15/4 um pull-up with a 10/0.5 um pull-down ran at 12 MHz and drew 2.4 uA at 0.6 V. The
   node capacitance is mostly the pull-up's own gate-source capacitance, so f scales as 1/L^2 and
   the current as the pull-up area. We lengthened the pull-up to 50 um and shrank the pull-down.

Process spread exceeds the trim span (open).
   The 1 MHz point moves by 236 mV from ss to ff, against a trim span of 121 mV. The moderate
   inversion that the gain needs brings S down to 2 to 5 /V, so the mobility spread needs a large
   supply change, and the Vth shifts of pull-up and pull-down add because both slow the ring. We
   tried pull-up widths of 0.15 to 1 um and pull-down lengths of 0.5 to 4 um. The spread stayed
   between 179 and 287 mV. Minimum-width pull-ups are worst (their ss to ff Vth spread is 126 mV
   at W = 0.15 um against 58 mV at 1 um), and wider ones cost current in proportion to their area
   at a fixed frequency. The trim range or the architecture has to change.

Weak temperature slope (open).
   The pull-up in moderate inversion is close to its zero-temperature-coefficient point, so the
   probe moves by only 1.5 times from -20 to 85 C. The error budget assumes a subthreshold slope
   (about 150 kHz at -20 C). Trading gain margin for slope helps little, since the gain at
   slow_cold and the lowest code must stay above 1.5.

Ideal source on gain_tail.
   gain_tail is the gain stage's output, so an ideal current source there drives the node past
   vdda when the stage is off. The benches use pMOS mirrors from ideal references instead, and the
   bias block must deliver gain_tail from a pMOS mirror output.
