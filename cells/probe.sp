* probe ring oscillator
.subckt probe_stage in out vprobe vssa
* W/L of 0.75 against the diodes' 1 holds the trip point near 0.1 V in a fast die at 85 C, clear of
* the pull-down's linear region. Keep L at 2 um: with 1 um a trimmed slow die reads 1.9 C low.
xdown out in vssa vssa sg13_lv_nmos w=1.5u l=2u

* Three diodes share vprobe, so the stack stays in weak inversion at 85 C and the stage gain is
* about (n^2 + n + 1) / n^3, close to 2. At 2/2 um the ring runs at 1.1 MHz, 30 C, near 0.63 V.
xup_high vprobe vprobe mid_high vssa sg13_lv_nmos w=2u l=2u
* Longer diodes narrow the 0.41 V trim spread from ss to ff, but they also cut the supply slope,
* and the 85 C reading then moves by more than 0.15 C per mV of trim error.
xup_mid mid_high mid_high mid_low vssa sg13_lv_nmos w=2u l=2u
* At 1.5 um width a five-stage ring left the slow die 0.8 C low, so this one stays at 2 um too.
xup_low mid_low mid_low out vssa sg13_lv_nmos w=2u l=2u
.ends probe_stage

.subckt probe vprobe vssa ph_a ph_b
* The row is drawn with a dummy stage at each end, every terminal on vssa, so LVS drops both.
* Seven stages need a stage gain of 1.11, and the fast die still has 1.72 at 85 C.
x1 ph_b n1 vprobe vssa probe_stage
x2 n1 n2 vprobe vssa probe_stage
x3 n2 n3 vprobe vssa probe_stage
x4 n3 n4 vprobe vssa probe_stage
x5 n4 n5 vprobe vssa probe_stage
x6 n5 ph_a vprobe vssa probe_stage
x7 ph_a ph_b vprobe vssa probe_stage
.ends probe
