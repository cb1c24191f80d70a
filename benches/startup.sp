startup: probe supply after a 10 us ramp of vdda and ibias

* Whole analog circuit at mid code 16, with the probe and shifter as the load.

.include ../cells/cacrel_analog.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vref_v = 0.40

vdd vdda 0 pwl(0 0 10u {vdd})
ibias vdda ibias pwl(0 0 10u 1u)
ribias vdda ibias 1g
cibias ibias 0 50f
vref_src vref_s 0 {vref_v}
rref vref_s vref 10k
vtrim_hi trim_hi vdda 0
rt0 0 t0 1k
rt1 0 t1 1k
rt2 0 t2 1k
rt3 0 t3 1k
rt4 trim_hi t4 1k

xdut vdda 0 ibias vref t0 t1 t2 t3 t4 probe_clk vprobe cacrel_analog
xload clk_b probe_clk vdda 0 sg13g2_inv_1

* A finer charge tolerance keeps ngspice from stalling on the bias diode once the ring runs.
.options chgtol=1e-16 abstol=1e-14

.control
set num_threads=1
save vprobe vdda
tran 20n 150u 0 50n
let final = v(vprobe)[length(v(vprobe)) - 1]
let outside = abs(v(vprobe) - final) gt 0.01*final
let settle_us = 1e6*(vecmax(time*outside) - 10u)
let vprobe_final_v = final
print vprobe_final_v settle_us
.endc

.end
