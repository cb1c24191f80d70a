ladder: closed-loop vprobe at every trim code

* DC operating point at each of the 32 codes, trim pins driven from 1.2 V
* bench sources through 1 kohm, 0.2 uA stand-in probe load.

.param vref_v = 0.40

vdd vdda 0 {vdd}
ibias vdda ibias 1u
vref_src vref_s 0 {vref_v}
rref vref_s vref 10k

xbias vdda 0 ibias tail cmp gain bias
xota vdda 0 fb vref gate tail ota
xldo vdda 0 gate vprobe fb t0 t1 t2 t3 t4 ldo_pass
vt0 d0 0 0
vt1 d1 0 0
vt2 d2 0 0
vt3 d3 0 0
vt4 d4 0 0
rt0 d0 t0 1k
rt1 d1 t1 1k
rt2 d2 t2 1k
rt3 d3 t3 1k
rt4 d4 t4 1k
iload vdda lref 0.2u
xml1 lref lref 0 0 sg13_lv_nmos w=1u l=2u ng=1
xml2 vprobe lref 0 0 sg13_lv_nmos w=1u l=2u ng=1
xcp vprobe 0 cap_cmim w=14.13u l=14.13u
xmc 0 0 cmp vdda sg13_lv_pmos w=2u l=1u ng=1
xmg gain gain 0 0 sg13_lv_nmos w=1u l=1u ng=1

.control
set num_threads=1
let vprobe_code = vector(32)
let fb_code = vector(32)
let gate_code = vector(32)
let vref_node = vector(1)
let code = 0
while code < 32
  let rest = code
  let level = 1.2*(rest - 2*floor(rest/2))
  alter vt0 dc = level
  let rest = floor(rest/2)
  let level = 1.2*(rest - 2*floor(rest/2))
  alter vt1 dc = level
  let rest = floor(rest/2)
  let level = 1.2*(rest - 2*floor(rest/2))
  alter vt2 dc = level
  let rest = floor(rest/2)
  let level = 1.2*(rest - 2*floor(rest/2))
  alter vt3 dc = level
  let rest = floor(rest/2)
  let level = 1.2*(rest - 2*floor(rest/2))
  alter vt4 dc = level
  op
  let vprobe_code[code] = v(vprobe)
  let fb_code[code] = v(fb)
  let gate_code[code] = v(gate)
  let vref_node[0] = v(vref)
  destroy
  let code = code + 1
end

* figures only for a ladder that rises with the code
let steps = vprobe_code[1,31] - vprobe_code[0,30]
if vecmin(steps) > 0
  let step_max_mv = 1000*vecmax(steps)
  let step_min_mv = 1000*vecmin(steps)
  let span_mv = 1000*(vprobe_code[31] - vprobe_code[0])
  let vprobe_code0_v = vprobe_code[0]
  let vprobe_code31_v = vprobe_code[31]
  let gate_code0_v = gate_code[0]
  let gate_code31_v = gate_code[31]
  let fb_slope = (fb_code[31] - fb_code[0])/(vprobe_code[31] - vprobe_code[0])
  let fb_offset_mv = 1000*((fb_code[15] + fb_code[16])/2 - vref_node)
  print vprobe_code0_v vprobe_code31_v gate_code0_v gate_code31_v
  print step_max_mv step_min_mv span_mv fb_slope fb_offset_mv
else
  echo "ladder: vprobe does not rise with the code"
end
.endc

.end
