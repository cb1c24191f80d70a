# Logic build and testbench rules, included by the top Makefile

IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
BUILD ?= build
LOGIC_SOURCES := rtl/counter.sv rtl/convert.sv rtl/cacrel_logic.sv

.PHONY: rtl counter_tb synth flow

# The d_cosim images: the counter alone and the whole logic. ngspice lowers the case of
# their paths, so the names stay lower case.
rtl: $(BUILD)/counter.vvp $(BUILD)/cacrel_logic.vvp

$(BUILD)/counter.vvp: rtl/counter.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^

$(BUILD)/cacrel_logic.vvp: $(LOGIC_SOURCES) rtl/master_curve.svh
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -I rtl -s cacrel_logic -o $@ $(LOGIC_SOURCES)

$(BUILD)/counter_tb.vvp: rtl/counter.sv tests/counter_tb.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^

counter_tb: $(BUILD)/counter_tb.vvp
	$(VVP) -n $< | tee $(BUILD)/counter_tb.log
	grep -q '^[0-9]* passed, 0 failed$$' $(BUILD)/counter_tb.log

# Generic-gate synthesis of the logic top; a latch, an error or a failed check stops it.
# abc hangs under a long TMPDIR, so it runs in /tmp.
SYNTH_SCRIPT := read_slang $(LOGIC_SOURCES); synth -top cacrel_logic -latches error; check -assert; \
	select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*; \
	tee -q -o $(BUILD)/synth_stat.txt stat

synth: $(LOGIC_SOURCES) rtl/master_curve.svh
	mkdir -p $(BUILD)
	rm -f $(BUILD)/synth_stat.txt
	TMPDIR=/tmp $(YOSYS) -q -l $(BUILD)/synth.log -p '$(SYNTH_SCRIPT)'
	awk '$$2 == "cells" { print "cacrel_logic cells = " $$1; found = 1 } END { exit !found }' $(BUILD)/synth_stat.txt

# The logic through the kit's stock OpenROAD flow into $(BUILD)/flow, with its slack, checks,
# area and energy (the bench flow of signoff/cacrel.toml runs the same)
FLOW_CORES ?= 4

flow:
	$(PYTHON) -m cacrel.flow --work $(BUILD)/flow --cores $(FLOW_CORES)
