# cacrel build and test entry points

PYTHON ?= python3
CONFIG := signoff/cacrel.toml
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all rtl pytest signoff pending test master clean

# whole circuit at typical: trim, then N, D and the counted frequency
all: rtl
	signoff sim $(CONFIG) top --corner typical

-include mk/logic.mk

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# CI: build from source, unit tests, the whole sign-off, and the open items
test: rtl counter_tb
	$(PYTHON) -m pytest -q tests
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# master curve from transistor runs at typical
master: rtl
	signoff sim $(CONFIG) master --corner typical

clean:
	rm -rf build spec
