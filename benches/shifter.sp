* shifter bench
.param vprobe=0.528
.param vkick=0.3

vdda vdda 0 {vdd}
vprobe vprobe 0 {vprobe}
xprobe vprobe 0 ph_a ph_b probe
xshift vdda 0 ph_a ph_b cmp_tail gain_tail probe_clk shifter

* bias stand-in
* Bench mirrors fed from ideal references stand in for the bias block's outputs until it exists.
* gain_tail is the gain stage's output, so an ideal current source there would drive it past vdda.
iref_cmp cmp_ref 0 0.5u
xref_cmp cmp_ref cmp_ref vdda vdda sg13_lv_pmos w=1u l=4u
xsrc_cmp cmp_tail cmp_ref vdda vdda sg13_lv_pmos w=1u l=4u
iref_gain gain_ref 0 0.25u
xref_gain gain_ref gain_ref vdda vdda sg13_lv_pmos w=1u l=4u
xsrc_gain gain_tail gain_ref vdda vdda sg13_lv_pmos w=1u l=4u

* copy of the first inverter for its DC trip point
vinverter inverter_in 0 0
xinverter inverter_in inverter_out vdda 0 shifter_inverter

* kick and small-signal probe on ph_a
vkick kick 0 pwl(0 0 1n {vkick})
xkick kick ph_a cparasitic c=1f
iinject 0 ph_a dc 0 ac 0

.control
op
let trip = v(ph_a)
set trip = $&trip
let vsupply = v(vdda)
set vsupply = $&vsupply
let vhalf = vsupply / 2
set vhalf = $&vhalf

* first inverter trip point
dc vinverter 0 $vsupply 1m
let inverter_difference = v(inverter_out) - v(inverter_in)
meas dc inverter_trip when inverter_difference=0
set inverter_trip = $&inverter_trip

* small-signal ring frequency sets the run length
alter @iinject[acmag] = 1e-9
ac dec 40 1k 1g
let phase = cph(v(xprobe.n2) / v(xprobe.n1))
meas ac f_small when phase=2.6928 cross=1
set f_small = $&f_small
alter @iinject[acmag] = 0

let tstop = 20 / $f_small
let tstep = tstop / 20000
let tmax = tstop / 4000
let tlate = tstop / 2
set tstop = $&tstop
set tstep = $&tstep
set tmax = $&tmax
set tlate = $&tlate

* corner supply (0), then both ends of the supply range
foreach supply 0 1.08 1.32
  if $supply > 0
    alter vdda dc = $supply
  end
  tran $tstep $tstop 0 $tmax
  meas tran t_first when v(ph_a)=$trip rise=1 td=$tlate
  meas tran t_last when v(ph_a)=$trip rise=9 td=$tlate
  let f = 8 / (t_last - t_first)
  if $supply = 0
    meas tran clk_first when v(probe_clk)=$vhalf rise=1 td=$tlate
    meas tran clk_last when v(probe_clk)=$vhalf rise=9 td=$tlate
    meas tran gain_high max v(gain_tail) from=$&t_first to=$&t_last
    meas tran gain_low min v(gain_tail) from=$&t_first to=$&t_last
    meas tran ishift avg i(vdda) from=$&t_first to=$&t_last
    let f_ring_mhz = f / 1e6
    let f_clk_mhz = 8 / (clk_last - clk_first) / 1e6
    let clk_per_ring = f_clk_mhz / f_ring_mhz
    let margin_high_mv = (gain_high - $inverter_trip) * 1000
    let margin_low_mv = ($inverter_trip - gain_low) * 1000
    let swing_margin_mv = min(margin_high_mv, margin_low_mv)
    let inverter_trip_mv = $inverter_trip * 1000
    let ishift_ua = -ishift * 1e6
    print f_ring_mhz f_clk_mhz clk_per_ring inverter_trip_mv margin_high_mv margin_low_mv swing_margin_mv ishift_ua
  end
  if $supply = 1.08
    set f_low = $&f
  end
  if $supply = 1.32
    set f_high = $&f
  end
end
let f_vdda_pct = ($f_high / $f_low - 1) * 100
print f_vdda_pct
.endc
.end
