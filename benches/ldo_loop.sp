ldo_loop: regulator loop gain at stand-in light and heavy probe loads

* Two copies of the regulator run side by side: light load (0.05 uA at
* code 12) and heavy load (0.6 uA at code 19). The loop is broken at fb by a
* large bench inductor, and the test signal enters the OTA input through a
* large bench capacitor, so the DC operating point is kept.

.param vref_v = 0.40

vdd vdda 0 {vdd}
vref_src vref_s 0 {vref_v}
rref_l vref_s vref_l 10k
rref_h vref_s vref_h 10k
vtrim_hi trim_hi 0 1.2
vinj inj 0 dc 0 ac 1

* light load
ibias_l vdda ibias_l 1u
xbias_l vdda 0 ibias_l tail_l cmp_l gain_l bias
xota_l vdda 0 fbo_l vref_l gate_l tail_l ota
xldo_l vdda 0 gate_l vprobe_l fb_l t0_l t1_l t2_l t3_l t4_l ldo_pass
lbrk_l fb_l fbo_l 1e6
cinj_l inj fbo_l 1
rt0_l 0 t0_l 1k
rt1_l 0 t1_l 1k
rt2_l trim_hi t2_l 1k
rt3_l trim_hi t3_l 1k
rt4_l 0 t4_l 1k
iload_l vdda lref_l 0.05u
xml1_l lref_l lref_l 0 0 sg13_lv_nmos w=1u l=2u ng=1
xml2_l vprobe_l lref_l 0 0 sg13_lv_nmos w=1u l=2u ng=1
xcp_l vprobe_l 0 cap_cmim w=14.13u l=14.13u
xmc_l 0 0 cmp_l vdda sg13_lv_pmos w=2u l=1u ng=1
xmg_l gain_l gain_l 0 0 sg13_lv_nmos w=1u l=1u ng=1

* heavy load
ibias_h vdda ibias_h 1u
xbias_h vdda 0 ibias_h tail_h cmp_h gain_h bias
xota_h vdda 0 fbo_h vref_h gate_h tail_h ota
xldo_h vdda 0 gate_h vprobe_h fb_h t0_h t1_h t2_h t3_h t4_h ldo_pass
lbrk_h fb_h fbo_h 1e6
cinj_h inj fbo_h 1
rt0_h trim_hi t0_h 1k
rt1_h trim_hi t1_h 1k
rt2_h 0 t2_h 1k
rt3_h 0 t3_h 1k
rt4_h trim_hi t4_h 1k
iload_h vdda lref_h 0.6u
xml1_h lref_h lref_h 0 0 sg13_lv_nmos w=1u l=2u ng=1
xml2_h vprobe_h lref_h 0 0 sg13_lv_nmos w=1u l=2u ng=1
xcp_h vprobe_h 0 cap_cmim w=14.13u l=14.13u
xmc_h 0 0 cmp_h vdda sg13_lv_pmos w=2u l=1u ng=1
xmg_h gain_h gain_h 0 0 sg13_lv_nmos w=1u l=1u ng=1

* thermal voltage for the output ceiling
btemp ut 0 v=8.617e-5*(temper+273.15)

.control
set num_threads=1
op
let ceiling_l = v(tail_l) - 4*v(ut)
let ceiling_h = v(tail_h) - 4*v(ut)
let margin_l = min(v(gate_l) - 0.12, ceiling_l - v(gate_l))
let margin_h = min(v(gate_h) - 0.12, ceiling_h - v(gate_h))
let gate_light_v = v(gate_l)
let gate_heavy_v = v(gate_h)
let vprobe_light_v = v(vprobe_l)
let vprobe_heavy_v = v(vprobe_h)
let gate_margin_mv = 1000*min(margin_l, margin_h)
print gate_light_v gate_heavy_v vprobe_light_v vprobe_heavy_v gate_margin_mv

ac dec 40 1 1e9
let loop_l = -v(fb_l)/v(fbo_l)
let loop_h = -v(fb_h)/v(fbo_h)
let db_l = db(loop_l)
let db_h = db(loop_h)
let ph_l = 180/pi*cph(loop_l)
let ph_h = 180/pi*cph(loop_h)
meas ac dc_gain_light_db find db_l at=1
meas ac dc_gain_heavy_db find db_h at=1
meas ac ugf_light_hz when db_l=0 fall=1
meas ac ugf_heavy_hz when db_h=0 fall=1
meas ac phase_l find ph_l when db_l=0 fall=1
meas ac phase_h find ph_h when db_h=0 fall=1
let pm_light_deg = 180 + phase_l
let pm_heavy_deg = 180 + phase_h
print pm_light_deg pm_heavy_deg
.endc

.end
