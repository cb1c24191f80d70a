* probe level shifter
.subckt shifter_inverter in out vdda vssa
xn out in vssa vssa sg13_lv_nmos w=0.15u l=1u
xp out in vdda vdda sg13_lv_pmos w=0.3u l=1u
.ends shifter_inverter

.subckt shifter vdda vssa ph_a ph_b cmp_tail gain_tail probe_clk
* comparator
* The pair's well sits on its own tail, so the input capacitance seen by the ring does not move with vdda.
xin_a mirror ph_a cmp_tail cmp_tail sg13_lv_pmos w=1u l=0.5u
xin_b cmp_out ph_b cmp_tail cmp_tail sg13_lv_pmos w=1u l=0.5u
xmirror mirror mirror vssa vssa sg13_lv_nmos w=0.5u l=2u
xmirror_out cmp_out mirror vssa vssa sg13_lv_nmos w=0.5u l=2u

* gain stage
* Its load is the bias block's pMOS mirror output on gain_tail, which swings to vdda when xgain is off.
xgain gain_tail cmp_out vssa vssa sg13_lv_nmos w=2u l=0.5u

* 1.2 V inverters
* The first one is long to limit its crowbar current on the slow rising edge of gain_tail.
xinv1 gain_tail clk_b vdda vssa shifter_inverter
xinv2n probe_clk clk_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xinv2p probe_clk clk_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u
.ends shifter
