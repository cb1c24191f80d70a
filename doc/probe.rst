Probe
=====

The probe is a ring of seven ratioed nMOS stages on vprobe. Each stage is a 1.5/2 um pull-down
under three diode-connected 2/2 um nMOS in series, every body on vssa. ph_a and ph_b are the
outputs of stages 6 and 7, and ring node n1 (output of stage 1) takes the start kick in the
whole-circuit benches. The sensor trims vprobe at 30 C until the ring runs at 1.1 MHz.

What the probe has to do
------------------------

The sensor reads every die against one master curve fitted at typical, so after the 30 C trim a
slow and a fast die must follow the typical die's temperature slope. Cochet et al. (A 225 um2
Probe Single-Point Calibration Digital Temperature Sensor Using Body-Bias Adjustment in 28 nm
FD-SOI CMOS, Section II) set the slope with the body bias. SG13G2 is bulk, so we move vprobe
alone, and the probe is designed so that trimming its frequency also trims its slope. The
budgets, from the design review, are a trimmed error of at most 0.8 C against the typical
curve from -20 to 85 C, a change of at most 0.15 C in the 85 C reading per mV of trim offset
(half a trim step then costs 0.3 C), and a stage gain of at least 1.3 times the ring's own need
(1/cos(pi/N), 1.11 for seven stages) at 85 C one step under the trim point, where a fast die's
ring has the least gain.

Why three diodes
----------------

With every device in weak inversion a single diode pull-up gives a stage gain of only 1/n. Two
diodes in series give (n + 1)/n^2, about 1.36, and three give (n^2 + n + 1)/n^3, about 1.8.
Two-diode rings therefore need their pull-ups near moderate inversion at a fast die's trim point
to keep enough gain, and there the slope no longer follows the trim. Three diodes keep the stack
deep in weak inversion with gain to spare, at the cost of a wider trim window: every device of
the stack carries the full process shift of its threshold, so the trimmed vprobe spreads about
0.41 V from ss to ff.

The candidates were judged with ``python3 -m cacrel.probe study``, which searches an ideal
vprobe for the target at 30 C at typical, ss and ff, runs the ring loaded by the shifter at the
master curve's temperatures and reads ss and ff against a curve fitted to the candidate's own
typical run. Sizes are W/L in um, errors are the worst over -20 to 85 C (all at 85 C unless
marked), the slope figure is the worst over the three corners, gain is the ratio to the ring's
need at ff, 85 C, and I30 is the ring current at 30 C, typical.

Three diodes (and two at equal terms):

=====  ======  ==  ==========  =======  =====  =====  =====  ======  ======  =====  ====  =====
name   diodes  N   pull-down   MHz      v tt   v ss   v ff   err ss  err ff  slope  gain  I30
=====  ======  ==  ==========  =======  =====  =====  =====  ======  ======  =====  ====  =====
b01    3 x 2/2 7   8/2         1.0      0.670  0.874  0.467  -1.30   +3.98   0.223  1.11  0.46
b02    3 x 2/2 7   2/2         1.1      0.640  0.844  0.440  -0.59   +0.43   0.152  1.54  0.28
b03    3 x 5/4 7   3/4         1.0      0.656  0.826  0.492  +0.07   -0.66   0.238  1.63  0.79
b04    3 x 3/3 9   1/1         1.2      0.647  0.851  0.449  -1.89   +1.88   0.149  1.72  0.57
b05    3 x 2/2 7   1.5/2       1.1      0.633  0.839  0.431  -0.54   +0.35   0.149  1.55  0.26
b06    3 x 2/2 9   1.5/2       0.92     0.651  0.857  0.451  -0.57   +0.56   0.156  1.65  0.41
b07    3 x 1.5/2 5 1.5/2       1.25     0.619  0.832  0.411  -0.80   +0.60   0.134  1.33  0.11
b08    3 x 2/3 5   1.5/2.5     1.25     0.629  0.826  0.436  -0.88   -0.52   0.169  1.40  0.14
b09    3 x 3/2 9   2.25/2      1.15     0.656  0.853  0.464  -0.43   +0.39   0.171  1.67  0.73
t01    2 x 2/2 7   2/2         1.1      0.420  0.564  0.278  -0.49   +1.96   0.220  1.09  0.20
t02    2 x 2/2 7   1.5/2       1.1      0.416  0.561  0.273  -0.46   +1.87   0.212  1.10  0.18
=====  ======  ==  ==========  =======  =====  =====  =====  ======  ======  =====  ====  =====

b08's worst ff error falls at -13 C. Over the three-diode rows the slope figure follows the
supply slope S closely (its product with S^2 stays near 5), because alpha at 85 C falls to
about 0.56 of its 30 C value as the hot stack nears moderate inversion. Keeping it at 0.15 C/mV
needs S of at least about 5.85 /V, which holds the typical trim point at or under about 0.64 V;
with the 0.41 V spread that puts the fast die at 0.43 to 0.44 V. Longer devices narrow the
spread (b03) but lower S, and a short or narrow pull-down (b04) lets the slow die read low and
the fast die high at 85 C.

Two diodes with the target, the pull-up geometry and the stage count as the variables, 24
candidates in all; the best of each kind:

=====  ==  ==========  ====================  ====  =====  =====  =====  ======  ======  =====  ====  =====
name   N   pull-down   pull-ups              MHz   v tt   v ss   v ff   err ss  err ff  slope  gain  I30
=====  ==  ==========  ====================  ====  =====  =====  =====  ======  ======  =====  ====  =====
a01    13  8/2         2 x 4/2               1.25  0.496  0.630  0.365  -1.03   +2.31   0.317  1.30  3.85
a02    13  8/2         2 x 4/2               0.80  0.436  0.572  0.299  -1.23   +4.34   0.299  1.12  2.00
a05    13  8/2         2 x 2/2               1.25  0.563  0.702  0.427  -1.71   +2.59   0.345  1.37  3.49
a10    13  8/2         2 x 1/0.5             1.25  0.623  0.784  0.466  -0.24   +1.42   0.298  1.27  3.27
a16    13  4/2         2 x 0.6/0.5, 2 fingers 1.25 0.628  0.821  0.440  -0.30   +0.92   0.286  1.37  2.07
a21    11  4/2         2 x 0.5/0.4, 2 fingers 1.25 0.627  0.832  0.428  -0.11   +0.66   0.265  1.31  1.25
=====  ==  ==========  ====================  ====  =====  =====  =====  ======  ======  =====  ====  =====

The slope figure stayed between 0.26 and 0.35 C/mV over every two-diode candidate: from 30 to
85 C, S falls from about 7.7 to 4.6 /V while alpha falls from about 2.3 to 1.3 %/K, because
the two-diode ring leaves weak inversion when hot. Their errors come down only with short
pull-up channels, few stages and a wide pull-down, each of which costs gain at ff, 85 C, and
none of them draws less than 1.25 uA.

Two diodes with the pull-down as the variable (its width and length, its strength against the
pull-up and the load on each ring node), 24 candidates at 1.25 MHz; the best of each kind:

====  ==  ==========  ========  =====  =====  =====  ============  ============  =====  ====  =====
row   N   pull-down   pull-ups  v tt   v ss   v ff   err ss        err ff        slope  gain  I30
====  ==  ==========  ========  =====  =====  =====  ============  ============  =====  ====  =====
1     13  8/2         2 x 4/2   0.496  0.630  0.365  -1.03         +2.31         0.317  1.30  3.85
4     13  2/0.5       2 x 4/2   0.441  0.592  0.294  -1.32         +2.62         0.166  1.27  1.54
20    11  8/3         2 x 4/2   0.513  0.642  0.390  +0.21         +0.22         0.368  1.31  3.43
23    13  8/3.5       2 x 4/2   0.574  0.699  0.454  -0.48 (-20)   +0.29 (71)    0.384  1.39  7.25
24    9   8/3         2 x 4/2   0.476  0.606  0.351  +0.48         +0.28         0.353  1.21  1.78
====  ==  ==========  ========  =====  =====  =====  ============  ============  =====  ====  =====

Here the pull-down's own threshold shift sets the ring's trip level and swing, and the trim,
which moves vprobe, cannot cancel it. Pull-downs 3 to 3.5 um long shift least across process
and balance the hot errors, but their gate is the node load, so the ring draws 3 to 9 uA,
alpha falls to 1.0 to 1.7 %/K and the slope figure stays at 0.35 to 0.40 C/mV. The pull-up's
share of the period (0.32 to 0.47 at typical, from the delay of the last stage's edges) did not
predict how well a candidate equalizes: in a ratioed stage both edges run on about the same
current at the trip point, so sizing the pull-down moves the trip level rather than the split.

Chosen design
-------------

We chose b05: seven stages, a 1.5/2 um pull-down and three 2/2 um diodes, trimmed to 1.1 MHz.
It is the only candidate that meets the trimmed error, the slope and the gain budgets together,
it draws 0.26 uA at 30 C, and its slow die stays under the 0.85 V that the pass device's
headroom allows at a 1.08 V supply. Its fast die trims to 0.431 V, under the 0.45 V that the
regulator's window would have liked, so the regulator keeps its gate window with a lower vref
(see doc/regulator.rst). None of the candidates reaches 0.45 V at the fast die with the slope
at or under 0.15 C/mV (b06, b09).

Figures of the chosen probe from the study (ideal vprobe, the shifter as the load):

==============================  =========  =========  =========
figure                          typical    slow_cold  fast_hot
==============================  =========  =========  =========
trimmed vprobe at 30 C          0.633 V    0.839 V    0.431 V
S = d ln f / d vprobe           5.87 /V    6.08 /V    5.61 /V
f at -20 C                      217 kHz    219 kHz    214 kHz
f at 85 C                       3.34 MHz   3.31 MHz   3.36 MHz
worst trimmed error             0.01 C     -0.54 C    +0.35 C
85 C reading per mV of trim     0.144 C    0.149 C    0.139 C
gain over need, 85 C            1.65       1.80       1.55
probe current at 30 C           0.26 uA    0.36 uA    0.17 uA
==============================  =========  =========  =========

Twelve mismatch samples at typical spread the trimmed vprobe by 1.55 mV (one sigma), from
0.6310 to 0.6353 V (``signoff sim`` of the probe_range bench with samples).

Against the whole circuit's master curve
----------------------------------------

The probe_slope bench reads the probe alone, on an ideal vprobe, against data/master_curve.json,
which ``make master`` fits from the whole circuit at typical. That curve also holds the
regulator's own drift: the typical die's vprobe rises by about 2 mV from 30 to 85 C (the
five-transistor OTA's systematic offset moves with temperature), which lifts the curve's hot end
by about 0.5 C. The probe alone therefore reads low when hot against it. In the probe_slope
runs of ``signoff sim`` on this design the worst errors were -0.76 C (typical), -1.29 C
(slow_cold) and -0.42 C (fast_hot), all at 85 C, where the study above, against the probe's own
typical curve, gave 0.01, -0.54 and +0.35 C. The slow_cold figure misses the 0.8 C budget and is
listed as open. The whole circuit's error, in which every die carries its own regulator, is the
accuracy bench's (see the README).
