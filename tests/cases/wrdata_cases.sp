Sine into a resistor, written in the three wrdata layouts
vsig clk 0 sin(0.6 0.6 1meg 0.13u)
rload clk 0 2k
.control
tran 20n 4.13u 0 20n
wrdata wrdata_plain.txt v(clk) i(vsig)
set wr_vecnames
wrdata wrdata_paired.txt v(clk) i(vsig)
set wr_singlescale
wrdata wrdata_single.txt v(clk) i(vsig)
.endc
.end
