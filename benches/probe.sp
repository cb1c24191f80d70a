* probe bench
.param vprobe=0.528
.param vkick=0.3

vdda vdda 0 {vdd}
vprobe vprobe 0 dc {vprobe} ac 0
xprobe vprobe 0 ph_a ph_b probe
xshift vdda 0 ph_a ph_b cmp_tail gain_tail probe_clk shifter

* bias stand-in
* Bench mirrors fed from ideal references stand in for the bias block's outputs until it exists.
iref_cmp cmp_ref 0 0.5u
xref_cmp cmp_ref cmp_ref vdda vdda sg13_lv_pmos w=1u l=4u
xsrc_cmp cmp_tail cmp_ref vdda vdda sg13_lv_pmos w=1u l=4u
iref_gain gain_ref 0 0.25u
xref_gain gain_ref gain_ref vdda vdda sg13_lv_pmos w=1u l=4u
xsrc_gain gain_tail gain_ref vdda vdda sg13_lv_pmos w=1u l=4u

* kick and small-signal probe on ph_a
vkick kick 0 pwl(0 0 1n {vkick})
xkick kick ph_a cparasitic c=1f
iinject 0 ph_a dc 0 ac 0

.control
op
let trip = v(ph_a)
let trip_mv = trip * 1000
print trip_mv
set trip = $&trip
let vnominal = v(vprobe)
set vnominal = $&vnominal

* stage gain and small-signal ring frequency
alter @iinject[acmag] = 1e-9
ac dec 40 1k 1g
let stage = v(xprobe.n2) / v(xprobe.n1)
let phase = cph(stage)
let magnitude = mag(stage)
meas ac f_small when phase=2.6928 cross=1
meas ac gain_at_f_small find magnitude at=f_small
set f_small = $&f_small
let g1 = mag(v(xprobe.n1)/v(ph_b))
let g2 = mag(v(xprobe.n2)/v(xprobe.n1))
let g3 = mag(v(xprobe.n3)/v(xprobe.n2))
let g4 = mag(v(xprobe.n4)/v(xprobe.n3))
let g5 = mag(v(xprobe.n5)/v(xprobe.n4))
let g7 = mag(v(ph_b)/v(ph_a))
let stage_gain = min(min(vecmin(g1[0]), min(vecmin(g2[0]), vecmin(g3[0]))), min(vecmin(g4[0]), min(vecmin(g5[0]), vecmin(g7[0]))))
print stage_gain g1[0] g2[0] g3[0] g4[0] g5[0] g7[0]

* capacitance at vprobe
alter @iinject[acmag] = 0
alter @vprobe[acmag] = 1
ac lin 1 10k 10k
let cout_pf = abs(imag(i(vprobe))) / (2 * pi * 10k) * 1e12
print cout_pf
set cout_pf = $&cout_pf
alter @vprobe[acmag] = 0

* transients from the DC point
let tstop = 20 / $f_small
let tstep = tstop / 20000
let tlate = tstop / 2
let tearly = 0.5 / $f_small
set tstop = $&tstop
set tstep = $&tstep
set tlate = $&tlate
set tearly = $&tearly
foreach dv 0 0.005 -0.005
  let vnew = $vnominal + ($dv)
  alter vprobe dc = $&vnew
  tran $tstep $tstop
  meas tran t_first when v(ph_a)=$trip rise=1 td=$tlate
  meas tran t_last when v(ph_a)=$trip rise=6 td=$tlate
  let f = 5 / (t_last - t_first)
  if $dv = 0
    let f_mhz = f / 1e6
    meas tran kick_v find v(ph_a) at=3n
    let kick_mv = (kick_v - $trip) * 1000
    meas tran amp_early pp v(ph_a) from=3n to=$tearly
    meas tran amp_late pp v(ph_a) from=$&t_first to=$&t_last
    meas tran iprobe avg i(vprobe) from=$&t_first to=$&t_last
    let iprobe_ua = -iprobe * 1e6
    let amp_early_mv = amp_early * 1000
    let amp_late_mv = amp_late * 1000
    print f_mhz kick_mv amp_early_mv amp_late_mv iprobe_ua
  end
  if $dv > 0
    set f_plus = $&f
  end
  if $dv < 0
    set f_minus = $&f
  end
end
let s_per_v = ln($f_plus / $f_minus) / 0.01
print s_per_v
.endc
.end
