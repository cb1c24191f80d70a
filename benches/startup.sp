startup: probe supply after a 10 us ramp of vdda and ibias

* Code 16 with the heavy stand-in load (0.6 uA through an nMOS mirror and
* 0.3 pF of cap_cmim), which asks for the largest gate swing.

.param vref_v = 0.40

vdd vdda 0 pwl(0 0 10u {vdd})
ibias vdda ibias pwl(0 0 10u 1u)
vref_src vref_s 0 {vref_v}
rref vref_s vref 10k
vtrim_hi trim_hi 0 1.2

xbias vdda 0 ibias tail cmp gain bias
xota vdda 0 fb vref gate tail ota
xldo vdda 0 gate vprobe fb t0 t1 t2 t3 t4 ldo_pass
rt0 0 t0 1k
rt1 0 t1 1k
rt2 0 t2 1k
rt3 0 t3 1k
rt4 trim_hi t4 1k
iload vlref lref 0.6u
vlref vlref 0 1.2
xml1 lref lref 0 0 sg13_lv_nmos w=1u l=2u ng=1
xml2 vprobe lref 0 0 sg13_lv_nmos w=1u l=2u ng=1
xcp vprobe 0 cap_cmim w=14.13u l=14.13u
xmc 0 0 cmp vdda sg13_lv_pmos w=2u l=1u ng=1
xmg gain gain 0 0 sg13_lv_nmos w=1u l=1u ng=1

.control
set num_threads=1
save vprobe gate fb vdda
tran 20n 150u 0 50n uic
let final = v(vprobe)[length(v(vprobe)) - 1]
let outside = abs(v(vprobe) - final) gt 0.01*final
let settle_us = 1e6*(vecmax(time*outside) - 10u)
let vprobe_final_v = final
print vprobe_final_v settle_us
.endc

.end
