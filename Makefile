SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt

.PHONY: all rtl spice gds rules picture test signoff check sine crossings mim_extraction clean

all: rtl spice gds routed_views

-include rtl/Makefile.inc

spice: spice/wica_cdac.spice

spice/wica_cdac.spice: spice/make_cdac.py
	$(PYTHON) spice/make_cdac.py

gds: build/gds/wica_cdac.gds
gds: build/gds/wica_bootstrap.gds

build/gds/wica_cdac.gds: layout/wica_cdac.py spice/make_cdac.py
	$(PYTHON) layout/wica_cdac.py --out $@

build/gds/wica_bootstrap.gds: layout/wica_bootstrap.py layout/wica_cdac.py
	$(PYTHON) layout/wica_bootstrap.py --out $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/wica_cdac.toml -j 2
	$(SIGNOFF) run signoff/wica_bootstrap.toml -j 2
	$(SIGNOFF) run signoff/wica.toml

picture: build/gds/wica_cdac.gds
picture: build/gds/wica_bootstrap.gds
	$(PYTHON) doc/plot_layout.py
	$(PYTHON) doc/plot_layout.py --gds build/gds/wica_bootstrap.gds --out doc/wica_bootstrap_layout.png

rules: build/gds/wica_cdac.gds
rules: build/gds/wica_bootstrap.gds
	$(PYTHON) layout/rules.py build/gds/wica_cdac.gds
	$(PYTHON) layout/rules.py build/gds/wica_bootstrap.gds
	$(PYTHON) layout/wells.py build/gds/wica_bootstrap.gds

check: test rules signoff

sine: all
	$(SIGNOFF) sim signoff/wica.toml channel_sine --corner $(CORNER)
	@cat build/signoff/wica.sim.channel_sine/spec/channel_sine/$(CORNER)/post.log

crossings: all
	$(PYTHON) benches/crossings.py $(CROSSINGS_OPTIONS)

mim_extraction:
	$(PYTHON) benches/mim_extraction.py

clean:
	rm -rf build
