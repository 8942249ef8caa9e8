SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt

.PHONY: all rtl spice test signoff check sine crossings clean

all: rtl spice

-include rtl/Makefile.inc

spice: spice/wica_cdac.spice

spice/wica_cdac.spice: spice/make_cdac.py
	$(PYTHON) spice/make_cdac.py

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/wica.toml

check: test signoff

sine: all
	$(SIGNOFF) sim signoff/wica.toml channel_sine --corner $(CORNER)
	@cat build/signoff/wica.sim.channel_sine/spec/channel_sine/$(CORNER)/post.log

crossings: all
	$(PYTHON) benches/crossings.py $(CROSSINGS_OPTIONS)

clean:
	rm -rf build
