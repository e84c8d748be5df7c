# ilmcap

SIGNOFF ?= signoff
CONFIG := signoff/ilmcap.toml
PYTHON ?= python3
CORNER ?= typical

.PHONY: all rtl tables test unit-tests signoff pending blocks converter sequencer flow step-check crossings layout datasheet clean

all: rtl
	$(SIGNOFF) sim $(CONFIG) converter --corner $(CORNER)

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv benches/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s sequencer_cosim -o $@ $^

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py circuits/comparator.spice circuits/oscillator.spice
	$(PYTHON) layout/core.py

tables:
	$(PYTHON) tools/device_tables.py --out build/tables

unit-tests: build/rtl/sequencer_rule_test.vvp
	vvp -n build/rtl/sequencer_rule_test.vvp
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

build/rtl/sequencer_rule_test.vvp: rtl/sequencer.sv tests/sequencer_rule_test.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test: rtl layout tables unit-tests signoff pending

signoff: rtl layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/core.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

blocks: rtl
	for bench in switches drivers comparator oscillator divider; do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

converter: rtl
	$(SIGNOFF) sim $(CONFIG) converter --corner $(CORNER)

sequencer:
	$(PYTHON) benches/sequencer.py

flow:
	$(PYTHON) flow/run.py

step-check: rtl
	$(PYTHON) tools/step_check.py

crossings:
	$(PYTHON) crossings/run.py

# Tables and plots of the datasheet from the last signoff run, named by RUN
RUN ?= last sign-off run
datasheet:
	$(PYTHON) tools/datasheet_tables.py --run "$(RUN)"
	$(PYTHON) tools/datasheet_plots.py

clean:
	rm -rf build
