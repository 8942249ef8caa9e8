SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt

.PHONY: all rtl spice gds rules picture test unit_tests signoff blocks channel_signoff check sine crossings mim_extraction clean

all: rtl spice gds routed_views

-include rtl/Makefile.inc

spice: spice/wica_cdac.spice

spice/wica_cdac.spice: spice/make_cdac.py
	$(PYTHON) spice/make_cdac.py

DRAWN := wica_cdac wica_bootstrap wica_comparator

gds: $(DRAWN:%=build/gds/%.gds)

build/gds/wica_cdac.gds: layout/wica_cdac.py spice/make_cdac.py
	$(PYTHON) layout/wica_cdac.py --out $@

build/gds/%.gds: layout/%.py layout/wica_cdac.py
	$(PYTHON) layout/$*.py --out $@

test: all unit_tests

unit_tests: spice gds
	$(PYTHON) -m pytest -q tests

# BLOCK SIGN-OFFS
# The three blocks need only their drawings and netlists, so they are signed off two cores each
# while the flow writes the controller's routed views on two more.
BLOCK_SIGNOFFS := $(DRAWN:%=signoff_%)

blocks: gds spice
	$(MAKE) --no-print-directory -j 4 --output-sync=target routed_views $(BLOCK_SIGNOFFS)

signoff_%: build/gds/%.gds spice
	$(SIGNOFF) run signoff/$*.toml -j 2

signoff: blocks
	$(MAKE) --no-print-directory channel_signoff

channel_signoff: all
	$(SIGNOFF) run signoff/wica.toml

picture: gds
	$(foreach cell,$(DRAWN),$(PYTHON) doc/plot_layout.py --gds build/gds/$(cell).gds --out doc/$(cell)_layout.png &&) true

rules: gds
	$(foreach cell,$(DRAWN),$(PYTHON) layout/rules.py build/gds/$(cell).gds &&) true
	$(PYTHON) layout/wells.py build/gds/wica_bootstrap.gds

# The unit tests and the rule scripts run beside the block sign-offs and the flow as well.
check:
	$(MAKE) --no-print-directory -j 6 --output-sync=target routed_views $(BLOCK_SIGNOFFS) unit_tests rules
	$(MAKE) --no-print-directory channel_signoff

sine: all
	$(SIGNOFF) sim signoff/wica.toml channel_sine --corner $(CORNER)
	@cat build/signoff/wica.sim.channel_sine/spec/channel_sine/$(CORNER)/post.log

crossings: all
	$(PYTHON) benches/crossings.py $(CROSSINGS_OPTIONS)

mim_extraction:
	$(PYTHON) benches/mim_extraction.py

clean:
	rm -rf build
