Probe
=====

The probe is a ring of seven ratioed nMOS stages on vprobe. Each stage has a pull-down of
W/L = 8/2 um and a pull-up made of two diode-connected nMOS devices of 1/5 um in series, every
body on vssa. ph_a and ph_b are the outputs of stages 6 and 7, and the ring node n1 (output of
stage 1) takes the start kick in the whole-circuit benches. The mid-code vprobe is 0.528 V.

Why two diodes
--------------

With one diode pull-up, the pull-up's source conductance is I/UT in weak inversion, while the
pull-down gives at most I/(n UT). The stage gain is then 1/n, below what any ring needs, so the
first cut put the pull-up into moderate inversion at the trip point. That works for the gain, but
at vprobe 0.625 V the pull-up sits close to its zero-temperature-coefficient point (about 0.45 V
of gate-source voltage for a 0.25/50 um device), and the ring only moved from 0.81 to 1.22 MHz
between -20 and 85 C.

Two diodes in series share the voltage from vprobe to the output. In weak inversion the stack's
conductance seen from the output is I n / ((n + 1) UT), so the stage gain becomes
(n + 1) / n^2, about 1.36 for n = 1.3, with every device in weak inversion. The ring then keeps a
loop gain above one while the currents grow exponentially with temperature. Three diodes give
even more gain and slope, but need a higher supply (see the table).

Seven stages need a stage gain of 1/cos(pi/7) = 1.11, and the chosen ring has 1.50 at slow_cold,
-20 C, at the lowest code, so it also meets the 1.5 that the design review asks of a five-stage
ring.

Trade-off
---------

The candidates below were swept in plain ngspice decks without the shifter load, with the ring
started from an initial condition. The gain is the slope of the DC transfer of one stage loaded by
the next, at ss, -20 C, 60 mV below the vprobe that gives 1.00 MHz at tt, 30 C (vmid). The
frequencies are at tt and vmid. "clear" is the gain over the ring's own need (1.24, 1.11 and 1.06
for 5, 7 and 9 stages). The vprobe for 1 MHz is at 30 C. Current is the average probe current at
25 C, tt. Sizes are in um.

=========  ===========  ======  =====  ====  =====  =====  =====  =====  =====  =====  =====  ===  =====
pull-down  pull-up      stages  vmid   gain  clear  f -20  f 85   ratio  v ss   v tt   v ff   S    I uA
=========  ===========  ======  =====  ====  =====  =====  =====  =====  =====  =====  =====  ===  =====
2/2        0.25/50      5       0.618  1.87  1.51   0.806  1.228  1.52   0.735  0.618  0.499  3.5  0.416
8/4        2 x 1/10     5       0.599  1.60  1.29   0.460  1.563  3.40   0.730  0.599  0.468  4.6  0.327
2/2        2 x 0.25/10  5       0.530  1.51  1.22   0.336  2.094  6.23   0.712  0.530  0.344  5.5  0.053
8/2        2 x 1/10     5       0.510  1.49  1.20   0.316  2.183  6.91   0.652  0.510  0.359  5.5  0.152
2/2        2 x 0.25/8   7       0.579  1.53  1.38   0.373  1.896  5.08   0.761  0.579  0.395  5.4  0.140
8/2        2 x 1/8      7       0.561  1.54  1.39   0.357  1.940  5.43   0.701  0.561  0.416  5.4  0.414
8/2        2 x 1/6      7       0.532  1.51  1.36   0.307  2.117  6.90   0.674  0.532  0.386  6.2  0.365
6/2        2 x 0.75/6   7       0.543  1.52  1.37   0.312  2.096  6.73   0.689  0.543  0.395  6.2  0.298
8/2        2 x 1/5      7       0.518  1.49  1.34   0.283  2.232  7.90   0.661  0.518  0.370  6.5  0.343
8/2        2 x 1/5      9       0.568  1.54  1.45   0.337  1.952  5.80   0.710  0.568  0.424  5.9  0.758
2/2        3 x 0.25/5   5       0.726  2.06  1.67   0.256  2.473  9.65   0.998  0.726  0.451  4.8  0.048
=========  ===========  ======  =====  ====  =====  =====  =====  =====  =====  =====  =====  ===  =====

Frequencies are in MHz and the 30 C frequency is 1.00 MHz in every row. The ratio is f(85 C) /
f(-20 C), and 4.8 corresponds to 1.5 %/K. The first row is the previous single-diode ring.

Single-diode rings were also pushed to the edge of their gain. With nine stages and vmid set so
that the slow_cold gain at the lowest code is only 1.12, the ratio stayed between 1.3 and 2.2 for
pull-ups of 0.15/10 to 4/50 um and pull-down lengths of 0.5 to 10 um, with vmid from 0.47 to
0.55 V. A single diode cannot reach the slope at any usable gain, because
the gain needs the pull-up near its zero-temperature-coefficient region.

Within the two-diode rings the slope grows as vmid falls, so a shorter pull-up (faster ring at a
lower vprobe) helps. The limit is the lowest code, which must stay at 0.45 V or above. A 2 x 2/10
um pull-up with a 16/2 um pull-down ran at 1 MHz with vmid 0.467 V, which puts code 0 at 0.407 V,
so it was dropped. Nine stages cost current without gaining slope, and the three-diode ring needs
1.0 V at ss.

Chosen design
-------------

We chose seven stages with a 8/2 um pull-down and a 2 x 1/5 um pull-up. It has the strongest
slope of the rows whose lowest code stays inside 0.45 to 0.75 V, clears its own gain need by 34%
at slow_cold, and draws 0.38 uA at 25 C. Figures below come from
``signoff sim signoff/cacrel.toml probe`` with the shifter as the load. The corner's own
temperature applies unless a temperature is given.

===============================  =========  =========  =========  =========  =========
figure                           typical    slow_cold  slow_cold  fast_hot   fast_hot
===============================  =========  =========  =========  =========  =========
vprobe                           0.528 V    0.528 V    0.468 V    0.528 V    0.468 V
trip                             89.8 mV    102.3 mV   84.7 mV    64.4 mV    53.6 mV
stage gain                       1.71       1.55       1.50       1.64       1.36
f                                1.0005     0.0680     0.0354     3.549      3.041
S = d ln f / d vprobe (1/V)      6.39       10.9       10.8       2.60       2.45
C_out                            0.100 pF   0.100 pF   0.101 pF   0.104 pF   0.103 pF
probe current                    0.417 uA   0.030 uA   0.013 uA   1.83 uA    1.29 uA
kick                             5.6 mV     7.5 mV     7.5 mV     3.2 mV     3.4 mV
early, late amplitude (pp)       24, 154    22, 150    20, 130    13, 125    7, 85
===============================  =========  =========  =========  =========  =========

Frequencies are in MHz and amplitudes in mV. Every run starts at the DC point and the oscillation
grows from the kick to its full swing.

At typical and vprobe 0.528 V, the ring runs at 0.291 MHz at -20 C, 0.908 MHz at 25 C,
1.000 MHz at 30 C and 2.195 MHz at 85 C. That is a ratio of 7.55, or 1.9 %/K on average
(2.5 %/K below 30 C and 1.4 %/K above, as the stack nears moderate inversion when hot). The probe
current at 25 C is 0.381 uA. The stage gain is 1.62 at -20 C and 1.64 at 85 C.

The vprobe for 1.00 MHz at 30 C is 0.671 V at ss, 0.528 V at tt and 0.381 V at ff (from runs at
0.66 V and 0.37 V and the local S). At slow_cold the highest code (0.588 V) gives 0.130 MHz at
-20 C, so the 100 kHz floor holds with the trim at its top. At fast_hot the ring runs at 3.0 MHz
(code 0) and 3.5 MHz (mid code) at 85 C, far below the 20 MHz ceiling.

C_out is 0.10 pF, because vprobe sees only the seven upper diodes.
