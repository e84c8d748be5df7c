# ilmcap

SIGNOFF ?= signoff
CONFIG := signoff/ilmcap.toml
PYTHON ?= python3
CORNER ?= typical

.PHONY: all rtl tables test unit-tests signoff pending blocks converter clean

all: rtl
	$(SIGNOFF) sim $(CONFIG) converter --corner $(CORNER)

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv benches/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s sequencer_cosim -o $@ $^

tables:
	$(PYTHON) tools/device_tables.py --out build/tables

unit-tests: build/rtl/sequencer_rule_test.vvp
	vvp -n build/rtl/sequencer_rule_test.vvp
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

build/rtl/sequencer_rule_test.vvp: rtl/sequencer.sv tests/sequencer_rule_test.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test: rtl tables unit-tests signoff pending

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

blocks: rtl
	for bench in switches drivers comparator oscillator divider; do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

converter: rtl
	$(SIGNOFF) sim $(CONFIG) converter --corner $(CORNER)

clean:
	rm -rf build
