ota: OTA DC gain in the closed regulator loop

* The OTA works in the regulator at code 16 with a 0.2 uA probe load, so its
* output sits at the pass-gate level. The loop is opened for AC only, at fb.

.param vref_v = 0.40

vdd vdda 0 {vdd}
ibias vdda ibias 1u
vref_src vref_s 0 {vref_v}
rref vref_s vref 10k
vtrim_hi trim_hi 0 1.2
vinj inj 0 dc 0 ac 1

xbias vdda 0 ibias tail cmp gain bias
xota vdda 0 fbo vref gate tail ota
xldo vdda 0 gate vprobe fb t0 t1 t2 t3 t4 ldo_pass
lbrk fb fbo 1e6
cinj inj fbo 1
rt0 0 t0 1k
rt1 0 t1 1k
rt2 0 t2 1k
rt3 0 t3 1k
rt4 trim_hi t4 1k
iload vdda lref 0.2u
xml1 lref lref 0 0 sg13_lv_nmos w=1u l=2u ng=1
xml2 vprobe lref 0 0 sg13_lv_nmos w=1u l=2u ng=1
xcp vprobe 0 cap_cmim w=14.13u l=14.13u
xmc 0 0 cmp vdda sg13_lv_pmos w=2u l=1u ng=1
xmg gain gain 0 0 sg13_lv_nmos w=1u l=1u ng=1

.control
set num_threads=1
op
let ota_gate_v = v(gate)
let ota_tail_v = v(tail)
print ota_gate_v ota_tail_v
ac dec 10 0.1 10
let ota_gain = v(gate)/v(fbo)
let ota_db = db(ota_gain)
meas ac ota_gain_db find ota_db at=1
.endc

.end
