# cacrel build and test entry points

PYTHON ?= python3
CONFIG := signoff/cacrel.toml
# every configuration in signoff/, the locked limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := slow_cold_high,fast_hot_low,fast_wcs,slow_bcs
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all rtl pytest signoff pending test master crossings clean

# whole circuit at typical: trim, then N, D and the counted frequency
all: rtl
	signoff sim $(CONFIG) top --corner typical

-include mk/logic.mk

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# CI: build from source, unit tests, the whole sign-off of every configuration, and the open items
test: rtl counter_tb
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# master curve from transistor runs at typical
master: rtl
	signoff sim $(CONFIG) master --corner typical

# each block's shortest bench once at the crossings of the specification's ranges
crossings: rtl
	signoff sim mk/crossings.toml probe_range shifter ota ldo_ac trim current --corner $(CROSSINGS) --samples 0 \
		--out build/crossings

clean:
	rm -rf build spec
