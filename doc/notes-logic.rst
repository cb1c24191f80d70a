Logic and measurement notes
===========================

Reset never reached the counter in the first testbench
------------------------------------------------------

Every output stayed unknown. The testbench declared ``rst_n`` with an initial
value of 0, which creates no event, so the asynchronous reset never fired. The
reset is now driven from an initial block, so it goes from unknown to 0 and
every flip-flop sees the edge.

``$isunknown`` reported unknown outputs that were all known
-----------------------------------------------------------

With Icarus 13, ``$isunknown`` on a concatenation of the counter outputs
returned true after the first window although every bit printed as 0 or 1. The
testbench now compares the reduction XOR of the outputs with ``1'bx``, and we
checked that it still fails when the reset is left out.

Icarus takes no array parameter
-------------------------------

Icarus 13 answers "sorry" to both unpacked and packed array localparams, so
``rtl/master_curve.svh`` holds the table as one 256-bit localparam with L[k] in
bits ``[16k +: 16]``. Yosys with read_slang reads the same file.

Window testbench started three cycles late
------------------------------------------

The testbench that compares the RTL with the Python emulation counted
reference edges after the reset delay, so the start pulse came three cycles
later than the emulation assumed and the counts differed on some phases. It
now places the start pulse at an absolute time.

Ratio range of Q4.12
--------------------

Q4.12 holds ratios below 16. A probe at 20 MHz at 85 C against 1.00 MHz at
30 C gives 20, which saturates at 0xFFFF and then reads as the extended last
segment. The master curve writer refuses an entry of 16 or more, so a probe
that fast shows up when the curve is fitted.
