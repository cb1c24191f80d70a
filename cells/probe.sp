* probe ring oscillator
.subckt probe_stage in out vprobe vssa
xdown out in vssa vssa sg13_lv_nmos w=2u l=2u
* Long and narrow, so the pull-up sits in moderate inversion at the trip point and the stage gain stays above 1.5.
xup vprobe vprobe out vssa sg13_lv_nmos w=0.25u l=50u
.ends probe_stage

.subckt probe vprobe vssa ph_a ph_b
x1 ph_b n1 vprobe vssa probe_stage
x2 n1 n2 vprobe vssa probe_stage
x3 n2 n3 vprobe vssa probe_stage
x4 n3 ph_a vprobe vssa probe_stage
x5 ph_a ph_b vprobe vssa probe_stage
.ends probe
