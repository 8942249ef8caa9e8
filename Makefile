SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt

.PHONY: all rtl spice gds rules picture test signoff check sine crossings clean

all: rtl spice gds routed_views

-include rtl/Makefile.inc

spice: spice/wica_cdac.spice

spice/wica_cdac.spice: spice/make_cdac.py
	$(PYTHON) spice/make_cdac.py

gds: build/gds/wica_cdac.gds
gds: build/gds/wica_comparator.gds

build/gds/wica_cdac.gds: layout/wica_cdac.py spice/make_cdac.py
	$(PYTHON) layout/wica_cdac.py --out $@

build/gds/wica_comparator.gds: layout/wica_comparator.py layout/wica_cdac.py
	$(PYTHON) layout/wica_comparator.py --out $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/wica_cdac.toml -j 2
	$(SIGNOFF) run signoff/wica_comparator.toml -j 2
	$(SIGNOFF) run signoff/wica.toml

picture: build/gds/wica_cdac.gds
	$(PYTHON) doc/plot_layout.py

rules: build/gds/wica_cdac.gds
	$(PYTHON) layout/rules.py build/gds/wica_cdac.gds

check: test rules signoff

# COMPARATOR LAYOUT
.PHONY: comparator_rules comparator_picture
rules: comparator_rules
picture: comparator_picture

comparator_rules: build/gds/wica_comparator.gds
	$(PYTHON) layout/rules.py build/gds/wica_comparator.gds

comparator_picture: build/gds/wica_comparator.gds
	$(PYTHON) doc/plot_layout.py --gds build/gds/wica_comparator.gds --out doc/wica_comparator_layout.png

sine: all
	$(SIGNOFF) sim signoff/wica.toml channel_sine --corner $(CORNER)
	@cat build/signoff/wica.sim.channel_sine/spec/channel_sine/$(CORNER)/post.log

crossings: all
	$(PYTHON) benches/crossings.py $(CROSSINGS_OPTIONS)

clean:
	rm -rf build
