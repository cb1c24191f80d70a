# Logic build and testbench rules, included by the top Makefile

IVERILOG ?= iverilog
VVP ?= vvp
BUILD ?= build

.PHONY: rtl counter_tb

# The d_cosim image; ngspice lowers the case of its path, so the name stays lower case
rtl: $(BUILD)/counter.vvp

$(BUILD)/counter.vvp: rtl/counter.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^

$(BUILD)/counter_tb.vvp: rtl/counter.sv tests/counter_tb.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^

counter_tb: $(BUILD)/counter_tb.vvp
	$(VVP) -n $< | tee $(BUILD)/counter_tb.log
	grep -q '^[0-9]* passed, 0 failed$$' $(BUILD)/counter_tb.log
