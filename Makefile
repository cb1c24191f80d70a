# cacrel build and test entry points

PYTHON ?= python3
CONFIG := signoff/cacrel.toml
# every configuration in signoff/, the locked limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the drawn blocks' own configurations, run on two cores beside the whole sensor's
DRAWN_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
DRAWN_CORES := 2
CROSSINGS := slow_cold_high,fast_hot_low,fast_wcs,slow_bcs
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp

.PHONY: all rtl layout layout-png extract rules pytest signoff pending test master model-params crossings startup-crossings linearity \
	datasheet-plots clean

# whole circuit at typical: trim, then N, D, the counted frequency and the logic's code. signoff
# prints the figures when the bench ends, so the bench's log is followed for its other lines while
# it runs.
TOP_RUN := build/signoff/cacrel.sim.top

all: rtl layout extract
	rm -rf $(TOP_RUN)
	(tail -n +1 -F --pid=$$$$ $(TOP_RUN)/spec/top/typical/command.log 2>/dev/null | grep --line-buffered -v ' = ') & \
	signoff sim $(CONFIG) top --corner typical; status=$$?; sleep 1; exit $$status

-include mk/logic.mk

# drawn blocks: Magic scripts on the kit's generators, GDS into build/gds
DRAWN := probe ota ldo_pass
GDS := $(DRAWN:%=build/gds/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(GDS)

build/gds/%.gds: layout/%.tcl layout/draw.tcl cells/%.sp
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	test -s $@

# Magic's extraction of ldo_pass (signoff extract), its floating rhigh-body nets folded into
# their neighbours; the configurations simulate this netlist
FOLDED := build/extracted/ldo_pass_folded.spice

extract: $(FOLDED)

$(FOLDED): build/gds/ldo_pass.gds cells/ldo_pass.sp scripts/fold_floating.py
	signoff extract mk/extract.toml ldo_pass
	$(PYTHON) scripts/fold_floating.py build/extracted/ldo_pass.spice $@

# the kit's LU.b and wide-metal spacing rules, in our own script, on every drawn block
rules: layout
	for cell in $(DRAWN); do $(PYTHON) layout/rules.py build/gds/$$cell.gds $$cell || exit 1; done

# the layout pictures in doc/ (committed; remade only on demand)
layout-png: layout
	$(PYTHON) scripts/layout_png.py build/gds/probe.gds doc/layout_probe.png --size 700
	$(PYTHON) scripts/layout_png.py build/gds/ota.gds doc/layout_ota.png --size 700
	$(PYTHON) scripts/layout_png.py build/gds/ldo_pass.gds doc/layout_ldo_pass.png --size 700
	$(PYTHON) scripts/layout_png.py build/gds/ldo_pass.gds doc/layout_ldo_pass_foot.png --size 360 --window=-26,-88,70,120

pytest:
	$(PYTHON) -m pytest -q tests

# The whole sensor's configuration takes every core; the drawn blocks' configurations run one
# after the other on DRAWN_CORES beside it, into build/drawn.log, which is printed after it.
SIGNOFF_ALL = status=0; mkdir -p build; \
	( drawn=0; for config in $(DRAWN_CONFIGS); do signoff run $$config -j $(DRAWN_CORES) || drawn=1; done; exit $$drawn ) \
		> build/drawn.log 2>&1 & drawn_pid=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$drawn_pid || status=1; \
	echo "== drawn blocks' configurations"; cat build/drawn.log

signoff: rtl layout extract
	$(SIGNOFF_ALL); exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# CI: build from source, unit tests, the whole sign-off of every configuration, and the open items
test: rtl counter_tb layout extract rules
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF_ALL); \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# master curve from transistor runs at typical
master: rtl layout extract
	signoff sim $(CONFIG) master --corner typical

# the probe model's parameter files of the three corners, fitted from block runs
model-params: rtl layout extract
	signoff sim $(CONFIG) model_params --corner typical,slow_cold,fast_hot

# each block's shortest bench once at the crossings of the specification's ranges
crossings: rtl layout extract
	signoff sim mk/crossings.toml probe_range shifter ota ldo_ac trim current --corner $(CROSSINGS) --samples 0 \
		--out build/crossings

# the start-up bench once at every crossing of the supply ends with the temperature ends, at tt,
# ss and ff, outside CI; each bench runs its three transients side by side
STARTUP_CROSSINGS_JOBS ?= 2

startup-crossings: rtl layout extract
	signoff sim mk/crossings.toml startup --corner typical,slow_cold,fast_hot --at vdd=1.08,1.32 --at temp=-20,85 \
		--samples 0 -j $(STARTUP_CROSSINGS_JOBS) --out build/startup_crossings

# the full-linearity record: the probe model with the RTL logic every 0.5 C at every corner and
# supply, outside CI. The picture is drawn from the record even when points failed.
linearity:
	$(PYTHON) -m cacrel.linearity; status=$$?; \
	$(PYTHON) scripts/datasheet_plots.py --linearity data/linearity.csv --out doc || status=1; exit $$status

# the datasheet's curves from a finished run of $(CONFIG): make datasheet-plots RUN="clean-clone CI of 1234abc"
SIGNOFF_BUILD ?= build/signoff/cacrel

datasheet-plots:
	@test -n "$(RUN)" || { echo "name the run: make datasheet-plots RUN=\"...\""; exit 1; }
	$(PYTHON) scripts/datasheet_figures.py $(SIGNOFF_BUILD) "$(RUN)"
	$(PYTHON) scripts/datasheet_plots.py --figures data/datasheet_figures.json --out doc

clean:
	rm -rf build spec
