cacrel temperature sensor
=========================

cacrel is an on-die temperature sensor for the 1.2 V core of an SG13G2 chip. An nMOS ring
oscillator runs from a regulated supply of 0.43 to 0.84 V, so its frequency grows steeply with
temperature. The probe supply is trimmed once at 30 C until the ring runs at 1.1 MHz, the logic
counts the ring against a 10 MHz reference, divides by the counts stored at the trim point and
looks the ratio up in a 16-entry master curve. The result is an 8-bit code from -20 to 85 C.

The technique is the single-point-calibration probe of Cochet et al. (A 225 um2 Probe
Single-Point Calibration Digital Temperature Sensor Using Body-Bias Adjustment in 28 nm FD-SOI
CMOS, Section II), moved to a bulk process: the trim moves the probe supply alone, where the
original moved the body bias as well.

Every figure below names the run that made it and says whether it comes from the model, the
schematic, the extracted layout or block-level runs checked against the whole circuit. The
figures come from simulation only. No silicon has been measured.

Features
--------

Figures here and below come from the clean-clone CI of commit 7bb48ea unless a line names
another run.

- -20 to 85 C with a 1.08 to 1.32 V supply, one trim and calibration at 30 C
- Worst error after trim 1.375 C over corners, temperature and supply with the trim and
  calibration at 30 C and 1.20 V (probe model, make linearity at commit 2e308bf); 0.875 C on
  the extracted layouts with each corner trimmed at its own supply (budget 2.5 C)
- 8-bit code, 0.4375 C a code, code 0 at -20 C and code 240 at 85 C
- 4.24 uA analog supply current with the 1 uA bias current
- 29.9 us a conversion at dmax = 256, 152 pJ in the analog part and 23.7 nJ in the logic
- nMOS-only probe of 478 um^2, probe supply from an on-chip trimmed regulator
- Counter and conversion logic in synthesizable SystemVerilog, master curve and calibration
  readable and writable through a register port

Block diagram
-------------

::

     ibias 1 uA -> bias --> OTA tail 0.25 uA
                       \--> shifter tails 0.5 + 0.25 uA
     fb (tap) --> OTA (+)      vref 0.39 V --> OTA (-)
                  OTA out --> pass gate --Rz 200 kohm--||Cc 6 pF||-- vdda (half to vssa)
                              pass pMOS --> vprobe --> rhigh ladder, 116 taps
                              --> tap mux (range[1:0], trim[4:0]) --> fb
     vprobe --> probe (7-stage nMOS ring) --> ph_a, ph_b --> shifter --> probe_clk (1.2 V)
     probe_clk, ref_clk 10 MHz, dmax --> counter --> N, D --> conversion --> code[7:0]

The analog part (cells/cacrel_analog.sp) holds the bias block, the OTA, the pass device with its
ladder and tap mux, the probe and the level shifter. The logic (rtl/cacrel_logic.sv) holds the
counter, the conversion and the registers.

Half of Cc runs from the pass gate to vssa, so the gate starts the supply ramp at half of vdda
and the probe supply settles sooner. Supply steps faster than the regulator's loop (crossover
14 to 119 kHz) but slower than the zero of Rz and Cc (130 kHz) reach the pass device's Vsg at
half their size, so vdda should be free of fast steps during a conversion.

Pins
----

=========================  =========  ===========================  ==========================================
Pin                        Direction  Level                        Function
=========================  =========  ===========================  ==========================================
vdda, vssa                 supply     1.08 to 1.32 V               Analog supply and ground
ibias                      input      1.00 uA                      Reference current, drawn from vdda
vref                       input      0.39 V through 10 kohm       Regulator reference, under the lowest tap
range[1:0]                 input      1.2 V CMOS, static           Trim range (0 gives the lowest vprobe)
trim[4:0]                  input      1.2 V CMOS, static           Trim code in the range (0 is lowest)
vprobe                     output     0.41 to 0.86 V               Probe supply, for test only
probe_clk                  output     1.2 V CMOS                   One rising edge a probe cycle
ref_clk                    input      10 MHz                       Logic clock and time base
rst_n                      input      asynchronous, active low     Logic reset, released on ref_clk
start                      input      one ref_clk cycle high       Opens a window of dmax reference cycles
calibrate                  input      level                        Store the next eight windows as N30, D30
dmax[11:0]                 input      static                       Window length in ref_clk cycles
reg_we, reg_addr[4:0],     input      ref_clk                      Register write
reg_wdata[15:0]
reg_rdata[15:0]            output     combinational on reg_addr    Register read
n_count[12:0], d_count     output     ref_clk                      N and D of the last window
[11:0]
code[7:0], valid, error    output     ref_clk                      Temperature code and its strobes
=========================  =========  ===========================  ==========================================

Register map
------------

========  =====  ====================  ============================================================
Address   Width  Reset value           Contents
========  =====  ====================  ============================================================
0 to 15   16     typical master curve  L[k], the typical ring's frequency at -20 + 7k C over its
                                       30 C value, Q4.12
16        13     218                   N30, the sum of N over the eight calibration windows
17        12     1982                  D30, the sum of D over the same windows
18 to 31  -      0                     Unused, read as zero
========  =====  ====================  ============================================================

The reset values are the typical die's, so a part that has not been calibrated still converts,
but only a calibrated part meets the error figures. A write takes effect on the rising edge of
ref_clk with reg_we high. Writes in the first two ref_clk cycles after rst_n is released are
ignored. Writing a master-curve entry while a conversion runs ends that conversion with error.

Operating conditions
--------------------

==========================  ==============================  ============================
Parameter                   Range                           Note
==========================  ==============================  ============================
Supply vdda                 1.08 to 1.32 V
Temperature                 -20 to 85 C                     Codes saturate outside
Bias current ibias          1.00 uA
Reference vref              0.39 V through 10 kohm
Reference clock ref_clk     10 MHz
Window dmax                 256 (transistor runs), 2 to     dmax above 511 overflows the
                            4095                            calibration sums
Probe frequency             100 kHz to 20 MHz               The counter's range
==========================  ==============================  ============================

Operation
---------

A start pulse opens a window of dmax reference cycles. The ring's 13-bit Gray count is sampled
on every ref_clk edge through two flip-flops, and the logic notes the count and the cycle
number of the first and the last change it sees in the window. N is the difference of the two
counts and D that of the two cycle numbers, so N counts whole probe cycles and D is exact to
one reference cycle. At the 1.1 MHz trim point and dmax = 256 the whole-circuit run at typical
counted N = 27 and D = 246, so one reference cycle of D is 0.4 % of the frequency, about 0.2 C. The calibration sums eight
windows, so N30 and D30 carry eight times the resolution of a single reading.

When the window ends the logic computes r = (N D30) / (D N30) in Q4.12 with a sequential
divider, finds the master-curve segment L[k] <= r < L[k+1] in four steps and interpolates
frac = round(16 (r - L[k]) / (L[k+1] - L[k])). The code is 16k + frac. Code 0 is -20 C, code
240 is 85 C and one code is 7/16 C, so the reading is T = -20 + 0.4375 code. Below L[0] the
code saturates at 0, and above L[15] the last segment is extended up to code 255.

valid pulses for one ref_clk cycle 41 cycles after the window ends, and code holds its value
until the next valid conversion. error pulses instead after a window with fewer than two probe
edges, with a zero N30 or D30, or with a master curve that is not rising, and code keeps its old
value. A window that ends while a conversion runs restarts the conversion, so windows started
back to back must be longer than 41 cycles. At dmax = 256 a conversion takes 29.9 us from the
start pulse to the cycle after valid (the flow bench's gate-level run).

Trim and calibration at 30 C
----------------------------

Each part is trimmed and calibrated once, at 30 C, with the supply at 1.2 V:

1. Set calibrate low and search range[1:0] and trim[4:0] for the probe frequency nearest
   1.1 MHz, reading f = 10 MHz N / D from n_count and d_count after each window (dmax = 4095
   gives 0.02% a count). Each range spans about 120 mV of vprobe in 32 steps of 3.9 mV,
   adjacent ranges overlap by four taps, and one step moves the frequency by about 2.3%. The
   fast die trims in range 0, the typical die in range 1 and the slow die in range 3.
2. Keep range and code on the pins from then on, at every supply and temperature.
3. Set dmax to its operating value (256 on the transistor runs), raise calibrate and start
   eight windows, waiting for each to end. The logic sums N and D of the first eight windows
   with at least two edges and stores the sums as N30 and D30. Lower calibrate.
4. Read N30 and D30 back at addresses 16 and 17 and keep them in the system's non-volatile
   memory, together with range and code. After every reset write them back through the register
   port before the first conversion.

Timing
------

================================================  ==========================================
Event                                             ref_clk cycles
================================================  ==========================================
Register writes ignored after rst_n is released   2
start high                                        1
Window                                            dmax
Window end to valid or error                      41 (1 for a window with too few edges)
Calibration                                       8 windows while calibrate is high
================================================  ==========================================

Electrical characteristics
--------------------------

Min and Max are the least and greatest of a figure over the corners typical (tt, 1.20 V,
30 C), slow_cold (ss, 1.08 V, -20 C, worst-case passives) and fast_hot (ff, 1.32 V, 85 C,
best-case passives). Typ is the typical corner's. Where a figure is itself a worst case (the
error over temperature and supply), each corner's own worst enters. "Block level, extracted"
figures are taken from the extracted regulator at DC and the extracted probe on its vprobe,
and each such run checks itself against whole-circuit rings at its corner within 0.1 C.

.. include:: datasheet_characteristics.rst

Start-up is slowest for the slow die at 85 C and 1.08 V with the trimmed code + 3, where the
hot ring's current holds the regulator's crossover near 14 kHz: 26.07 us in the row
startup_hot. The start-up bench ran once more at every crossing of 1.08 and 1.32 V with -20 and
85 C on tt, ss and ff transistors, and none took longer (Design notes).

Energy and area, from the clean-clone CI of a0f9d17, the logic's from its flow bench:

=====================================================  ======================  ==========================================
Figure                                                 Value                   Taken from
=====================================================  ======================  ==========================================
Analog energy a conversion, dmax = 256 (29.9 us)       152 pJ                  supply current at typical, whole circuit
Logic energy a conversion, dmax = 256 (29.9 us)        23.7 nJ (794 uW)        flow bench, routed netlist, typical library
Logic, standard cells placed and routed                86,097 um^2, 5,360      flow bench (fill cells aside)
                                                       cells
Logic, die of the stock flow                           475 x 475 um            flow bench, 44.7 % utilization
Probe, drawn (bounding box)                            478 um^2                probe configuration
OTA, drawn                                             8,789 um^2              ldo configuration
ldo_pass (pass device, Cc, ladder, mux), drawn         155,783 um^2            ldo configuration
=====================================================  ======================  ==========================================

The analog energy is the supply current at typical times 1.2 V over one conversion. The
analog part has no enable and draws its current continuously. The logic's energy comes from
OpenROAD's report_power at the typical library on the switching activity of a gate-level Icarus
run of one conversion at 1.1 MHz. The clock network takes 50.2 % of it and the flip-flops' own
internal power 48.5 %, the combinational logic only 1.3 %, because all 683 flip-flops, the
master-curve bank among them, are clocked at 10 MHz. The platform marks its clock-gate cells as don't-use, so the stock flow
leaves them out. ldo_pass is mostly empty: its box holds a 1.55 mm ladder column beside the mux.

The logic's timing after the stock flow, on the final layout with extracted parasitics and 5 %
derates: setup slack 9.55 ns at the slow library (1.08 V, 125 C), hold slack 0.11 ns at the fast
library (1.32 V, -40 C), no routing or antenna violation. The SDC times ref_clk at 10 MHz and
probe_clk at 20 MHz, the counter's ceiling, and bounds the Gray crossing at 25 ns.

Curves
------

.. figure:: datasheet_error.png

   Exact reading error after the 30 C trim at each corner's own supply, block level, extracted
   (accuracy bench, clean-clone CI of a0f9d17). The code adds up to half a code (0.22 C) of
   rounding and the counting error of one window.

.. figure:: datasheet_normalization.png

   The probe alone on an ideal vprobe, read against the typical master curve: supply trim
   against normalization alone, with vprobe held at the typical trim point (probe_slope bench,
   extracted probe, clean-clone CI of a0f9d17). At typical the two are the same run.

.. figure:: datasheet_frequency.png

   Probe frequency against temperature after the 30 C trim, block level, extracted (accuracy
   bench, clean-clone CI of a0f9d17).

.. figure:: linearity.png

   Full linearity from the probe model with the RTL logic in Icarus, every 0.5 C at each
   corner and supply, trimmed and calibrated at 30 C and 1.20 V (make linearity at commit
   2e308bf, doc/linearity.rst). The worst code error is -1.375 C at slow_cold, 1.08 V, 82 C.

Why supply trim replaces the body bias
--------------------------------------

The master curve is fitted at typical, so after the 30 C trim a slow and a fast die must
follow the typical die's temperature slope. The original sensor equalizes the slope by moving
the body bias of an FD-SOI device. SG13G2 is bulk and its nMOS bodies sit on the substrate, so
we move the probe supply alone. Setting the 30 C frequency to one target sets the pull-up
stack's overdrive to the same point at every process corner, and the slope follows the
overdrive. On transistors the probe alone, trimmed on an ideal vprobe, reads within 1.05 C (slow_cold; 0.69 C typical, 0.49 C fast_hot)
of the typical curve, where normalization alone (vprobe held at the typical trim point, the
30 C frequency divided out) reads up to 31.9 C (slow_cold) and 23.9 C (fast_hot) off. The trim removes about 97 % of
the process spread.

Why a stack of three diodes
---------------------------

Each of the seven ring stages is a 1.5/2 um pull-down under three diode-connected 2/2 um nMOS
in series, every body on vssa. A ratioed stage with a single diode pull-up has a gain of at
most 1/n at its trip point while both devices are weak, so a single-diode ring only starts with
its pull-up in moderate inversion. That is near the device's zero-temperature-coefficient
point, where the ring moves only 1.5 times from -20 to 85 C. Two diodes in series give
(n + 1)/n^2, about 1.36, which a fast die's low trim point does not hold with margin. Three
give (n^2 + n + 1)/n^3, about 1.8, so every device stays in weak inversion, the ring moves
about 16 times from -20 to 85 C and the stage gain at the fast die's 85 C point is 1.55 times
the ring's own need. The cost is a wider trim window: every device in the stack carries the
full process shift of its threshold, so the trimmed vprobe spreads from 0.43 V (ff) to 0.84 V
(ss), which the four ranges cover.

Layout
------

The probe, the OTA and ldo_pass are drawn from the kit's device generators. The probe's stages
sit in one row with equal neighbours and dummies at both ends. The OTA's pair and mirror are
interdigitated with dummies. The ladder's segments form one column with dummies at both ends,
and Cc is an array of 16 unit cap_cmim.

.. figure:: layout_probe.png

   Probe, 478 um^2.

.. figure:: layout_ota.png

   OTA.

.. figure:: layout_ldo_pass_foot.png

   ldo_pass: pass devices, pin bank, range decoder, Cc array and the foot of the ladder.

Open items
----------

These figures miss their limits in the run named above. Each is still simulated in every CI run
and listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 18 8 24 50

   * - Row
     - Limit
     - Best figure
     - Reason
   * - Supply sensitivity
     - 2 C/V
     - 2.44 C/V at slow_cold (typical 1.67, fast_hot 0.94)
     - The five-transistor OTA gives 44 to 50 dB, and the slow die's feedback factor of 0.47
       needs about 56 dB. Three attempts are recorded in doc/regulator.rst.
   * - OTA DC gain
     - 61 dB
     - 44.1 dB at fast_hot (typical 49.4, slow_cold 49.9)
     - The lv nMOS mirror's Early voltage and the pass gate's window limit the five-transistor
       OTA. Recorded out of reach after three attempts.
   * - Capacitance at vprobe
     - 0.5 pF
     - 1.44 pF at fast_hot, 85 C
     - The ladder's own area capacitance is 0.71 pF with the 100 um^2 segments that the step
       mismatch needs, and the taps' wiring adds about 0.3 pF. Recorded out of reach after
       three attempts.
   * - Probe slope error
     - 0.8 C
     - 1.05 C at slow_cold
     - The probe alone on an ideal vprobe is read against the typical curve, which carries the
       typical regulator's drift of about +3 mV from 30 to 85 C. The whole sensor's error row
       is met.

The error's stretch goal of 1.5 C, which is not a limit, is met at every corner (0.875 C at
worst on the extracted layouts). The supply sensitivity's stretch goal of 1 C/V is missed, as
its 2 C/V limit is.
