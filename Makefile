# ------------------------------------------------------------------------------
# Makefile    build, main run and tests of tapir-ladder
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/tapir_ladder.toml
LONG    := sweeps/tapir_ladder_long.toml
GENERATED := design/ladder.toml design/capset.json spice/integ*_caps.spice spice/single/integ*_caps.spice

.PHONY: all caps regenerate response response-long offset-long test pytest signoff clean

all: caps

# ------------------------------------------------------------------------------
# Capacitance assignment: regenerate and compare with the committed files
# ------------------------------------------------------------------------------
regenerate:
	$(PYTHON) tools/capassign.py synth --out design/ladder.toml
	$(PYTHON) tools/capassign.py assign design/ladder.toml --json design/capset.json --spice spice

caps: regenerate
	git diff --exit-code -- $(GENERATED)

# ------------------------------------------------------------------------------
# Main job: the whole filter's response at the typical corner
# ------------------------------------------------------------------------------
response:
	signoff sim $(CONFIG) response --corner tt --samples 0

# ------------------------------------------------------------------------------
# Long records against the CI windows; record their figures in doc/runtime.rst
# ------------------------------------------------------------------------------
response-long:
	signoff sim $(LONG) response --corner tt --samples 0 --at tstop=142u

offset-long:
	signoff sim $(LONG) offset --corner tt --samples 2 --at tstop=116u

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: caps pytest signoff

clean:
	rm -rf build
