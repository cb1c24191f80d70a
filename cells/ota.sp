* ota: pMOS-input five-transistor OTA

.subckt ota vdda vssa inp inn out tail
* Both rows are drawn interdigitated with a dummy unit at each end, every terminal on
* its own rail (vdda in the pair row, vssa in the mirror row), so LVS drops them.

* input pair, each device three 9/10 units in series (9/30)
* Wells on vdda, not on the tail: the body effect lifts the tail node, and more
* so at high vdda, which keeps the output ceiling above the pass gate at fast_hot.
* The width sets the pair's gm/Id, which the OTA's gain follows most: 9/30
* gives 49.4 dB at typical against 47.5 dB with 4/20, and the 30 um length keeps
* W/L at 0.3, whose tail node still leaves the fast die's pass gate 60 mV under
* the output's ceiling at ff, -20 C, 1.32 V (20/20 left 13 mV). The gate area
* loads fb, the ladder tap, and lowers the fb node's pole. The fast die keeps
* 59.5 deg of phase margin at -20 C, 1.32 V, the least of the corners (ldo_ac).
XMp1_0 diode inp mp1_1 vdda sg13_lv_pmos w=9u l=10u ng=1
XMp1_1 mp1_1 inp mp1_2 vdda sg13_lv_pmos w=9u l=10u ng=1
XMp1_2 mp1_2 inp tail vdda sg13_lv_pmos w=9u l=10u ng=1
XMp2_0 out inn mp2_1 vdda sg13_lv_pmos w=9u l=10u ng=1
XMp2_1 mp2_1 inn mp2_2 vdda sg13_lv_pmos w=9u l=10u ng=1
XMp2_2 mp2_2 inn tail vdda sg13_lv_pmos w=9u l=10u ng=1

* nMOS mirror load, each device eleven 24/6.4 units in series (24/70)
* The model holds only up to L = 10 um, so the long devices are stacks.
* The width keeps the mirror near weak inversion, so the output keeps its gain
* down to a 0.2 V gate. The length trades the Early voltage against the mirror
* pole: its 16 pF of gate lags the output at the end of the start-up slew, and
* 110 um let vprobe overshoot and settle in 65 us at ss, 85 C, 1.08 V. The stack
* has eleven short units, not seven of 10 um: each inner node cascodes the unit
* above it, and seven units left the slow die 3.41 C/V of supply sensitivity.
XMn1_0 diode diode mn1_1 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn1_1 mn1_1 diode mn1_2 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn1_2 mn1_2 diode mn1_3 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn1_3 mn1_3 diode mn1_4 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn1_4 mn1_4 diode mn1_5 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn1_5 mn1_5 diode mn1_6 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn1_6 mn1_6 diode mn1_7 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn1_7 mn1_7 diode mn1_8 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn1_8 mn1_8 diode mn1_9 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn1_9 mn1_9 diode mn1_10 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn1_10 mn1_10 diode vssa vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn2_0 out diode mn2_1 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn2_1 mn2_1 diode mn2_2 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn2_2 mn2_2 diode mn2_3 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn2_3 mn2_3 diode mn2_4 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn2_4 mn2_4 diode mn2_5 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn2_5 mn2_5 diode mn2_6 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn2_6 mn2_6 diode mn2_7 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn2_7 mn2_7 diode mn2_8 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn2_8 mn2_8 diode mn2_9 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn2_9 mn2_9 diode mn2_10 vssa sg13_lv_nmos w=24u l=6.4u ng=1
XMn2_10 mn2_10 diode vssa vssa sg13_lv_nmos w=24u l=6.4u ng=1

.ends ota
