# ------------------------------------------------------------------------------
# Makefile    build, main run and tests of tapir-ladder
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/tapir_ladder.toml
LONG    := sweeps/tapir_ladder_long.toml
CROSS   := sweeps/tapir_ladder_crossings.toml
DRAWN   := signoff/integ1.toml
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GENERATED := design/ladder.toml design/capset.json spice/integ*_caps.spice spice/single/integ*_caps.spice \
             benches/sfdr_preamble.inc

.PHONY: all caps regenerate layout layout-png response response-long offset-long tone-100k crossings logic flow plots test pytest signoff clean

all: caps layout

# ------------------------------------------------------------------------------
# Capacitance assignment and the sfdr preamble: regenerate and compare with the
# committed files
# ------------------------------------------------------------------------------
regenerate:
	$(PYTHON) tools/capassign.py synth --out design/ladder.toml
	$(PYTHON) tools/capassign.py assign design/ladder.toml --json design/capset.json --spice spice
	$(PYTHON) tools/preamble.py --out benches/sfdr_preamble.inc

caps: regenerate
	git diff --exit-code -- $(GENERATED)

# ------------------------------------------------------------------------------
# integ1 drawn: its schematic without estimated loads, then the layout script
# ------------------------------------------------------------------------------
layout:
	$(PYTHON) tools/drawnview.py integ1 --out build/drawn/integ1.spice \
	    --devices build/drawn/integ1.devices
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/integ1.tcl < /dev/null > magic.log 2>&1
	grep -q '^integ1: ' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }

# the layout picture of doc/layout.rst, from the last make layout
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/integ1.gds doc/figures/integ1_layout.png --width 400

# ------------------------------------------------------------------------------
# Main job: the whole filter's response at the typical corner
# ------------------------------------------------------------------------------
response: layout
	signoff sim $(CONFIG) response --corner tt --samples 0

# ------------------------------------------------------------------------------
# Long records against the CI windows; record their figures in doc/runtime.rst
# ------------------------------------------------------------------------------
response-long: layout
	signoff sim $(LONG) response --corner tt --samples 0 --at tstop=142u

offset-long: layout
	signoff sim $(LONG) offset --corner tt --samples 2 --at tstop=116u

tone-100k: layout
	signoff sim $(LONG) tone --corner ff_hot --samples 2 --at fin=100k --at preamble=0 --at tstop=246u

# ------------------------------------------------------------------------------
# Block benches at the crossings, once outside CI; record them in doc/crossings.rst
# ------------------------------------------------------------------------------
CROSSINGS := ss_cold,ff_hot_low,ss_cold_high,ff_cold,tt_bcs,tt_wcs,ss_hot_bcs,ff_hot_wcs
BLOCKS    := lvlshift stress bootsw_ron ota_ac testmux stability

crossings: layout
	signoff sim $(CROSS) $(BLOCKS) --corner $(CROSSINGS) -j 1

# ------------------------------------------------------------------------------
# Sequencer alone: its testbench and reset test, and the OpenROAD flow
# ------------------------------------------------------------------------------
logic:
	$(PYTHON) benches/logic.py --dir build/logic

flow:
	$(PYTHON) benches/flow.py --dir build/flow

# ------------------------------------------------------------------------------
# Datasheet plots from the last signoff run of the whole filter
# ------------------------------------------------------------------------------
RUN := build/signoff/tapir_ladder/spec

plots:
	$(PYTHON) tools/plot_response.py $(RUN)/model doc/figures/response.png
	$(PYTHON) tools/plot_selftest.py $(RUN)/selftest/tt doc/figures/selftest.png

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(DRAWN)
	signoff run $(CONFIG)

test: caps layout pytest signoff

clean:
	rm -rf build
