* probe ring oscillator
.subckt probe_stage in out vprobe vssa
* W/L twenty times the pull-up's, so it stays in weak inversion at the trip point.
xdown out in vssa vssa sg13_lv_nmos w=8u l=2u
* Two diodes in series, so the pull-up's source conductance falls to about half of I/UT and the
* stage gain stays above 1.3 with every device in weak inversion, where the current grows
* exponentially with temperature. W = 1 um keeps the narrow-width Vth spread small, and L = 5 um
* sets 1 MHz at 30 C for vprobe near 0.53 V.
xup_high vprobe vprobe mid vssa sg13_lv_nmos w=1u l=5u
xup_low mid mid out vssa sg13_lv_nmos w=1u l=5u

* wire loads
xwire_mid mid vssa cparasitic c=1f
xwire_out out vssa cparasitic c=2f
.ends probe_stage

.subckt probe vprobe vssa ph_a ph_b
* Seven stages, so the loop needs a stage gain of 1.11 rather than 1.24.
x1 ph_b n1 vprobe vssa probe_stage
x2 n1 n2 vprobe vssa probe_stage
x3 n2 n3 vprobe vssa probe_stage
x4 n3 n4 vprobe vssa probe_stage
x5 n4 n5 vprobe vssa probe_stage
x6 n5 ph_a vprobe vssa probe_stage
x7 ph_a ph_b vprobe vssa probe_stage
.ends probe
