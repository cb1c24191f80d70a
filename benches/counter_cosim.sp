Probe counter in d_cosim with Icarus, 1 MHz then 15 MHz probe

* Bench sources, each through 1 kOhm into a 20 fF input load
vref_clk ref_clk_src 0 pulse(0 1.2 50n 1n 1n 49n 100n)
rref_clk ref_clk_src ref_clk 1k
cref_clk ref_clk 0 20f

vrst rst_src 0 pwl(0 1.2 0.2u 1.2 0.201u 0 1u 0 1.001u 1.2)
rrst rst_src rst_n 1k
crst rst_n 0 20f

vstart start_src 0 pulse(0 1.2 2.02u 1n 1n 100n 30u 2)
rstart start_src start 1k
cstart start 0 20f

* Probe clock: 29 cycles at 1 MHz, then 15 MHz from 29.5 us (two sources in series)
vprobe_slow probe_src probe_mid pulse(0 1.2 0.3u 1n 1n 499n 1u 29)
vprobe_fast probe_mid 0 pulse(0 1.2 29.5u 1n 1n 32.33n 66.667n)
rprobe probe_src probe_clk 1k
cprobe probe_clk 0 20f

* Static dmax = 256
vhigh high_src 0 1.2
rhigh high_src high 1k
rlow low 0 1k

* Analog to digital; a single threshold keeps unknown states out of the clocks
ain [rst_n ref_clk probe_clk start high low] [d_rst_n d_ref_clk d_probe_clk d_start d_high d_low] bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* Counter; vectors go MSB first
acounter [d_rst_n d_ref_clk d_probe_clk d_start
+ d_low d_low d_low d_high d_low d_low d_low d_low d_low d_low d_low d_low]
+ [dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 d_done d_few_edges] counter_model
.model counter_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/counter.vvp"] delay=10p

aout [dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 d_done d_few_edges]
+ [n12 n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0
+ d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done few_edges] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n

.control
option noinit
set num_threads=1
save n12 n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done few_edges
tran 1n 60u

* Output words in volts, then read after each window
let n_word = (4096*v(n12) + 2048*v(n11) + 1024*v(n10) + 512*v(n9) + 256*v(n8) + 128*v(n7) + 64*v(n6) + 32*v(n5) + 16*v(n4) + 8*v(n3) + 4*v(n2) + 2*v(n1) + v(n0)) / 1.2
let d_word = (2048*v(d11) + 1024*v(d10) + 512*v(d9) + 256*v(d8) + 128*v(d7) + 64*v(d6) + 32*v(d5) + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)) / 1.2
let few_word = v(few_edges) / 1.2
meas tran n_count find n_word at=29u
meas tran d_count find d_word at=29u
meas tran few_edges_slow find few_word at=29u
meas tran window_end_slow when v(done)=0.6 rise=1
meas tran n_count_fast find n_word at=59u
meas tran d_count_fast find d_word at=59u
meas tran few_edges_fast find few_word at=59u
meas tran window_end_fast when v(done)=0.6 rise=2
.endc

.end
