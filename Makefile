# ---------------------------------------------------------------------------
# Makefile: netlists, layouts, sign-off and tests
# ---------------------------------------------------------------------------
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
GDS     := build/gds
CONFIGS := signoff/primitives.toml signoff/qosc.toml

SOURCES := $(wildcard ingle/*.py ingle/*/*.py) ingle/tech/rules.toml

.PHONY: all venv netlists layouts signoff test fit sizing loop study-mirror-pole clean

all: netlists layouts signoff

# Python environment
venv: $(VENV)/done
$(VENV)/done: requirements.txt
	$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11) and "Python 3.11 is needed")'
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# schematics: primitives typed out from the generators, DO-CDTA and
# oscillator rendered from design/do_cdta.toml
netlists: $(VENV)/done
	$(PY) -m netlist.primitives
	$(PY) -m netlist.cells

# layouts
layouts: $(GDS)/done
$(GDS)/done: $(VENV)/done $(SOURCES)
	$(PY) -m ingle.primitives.build $(GDS)
	touch $@

# sign-off of every configuration, after the pending list
signoff: netlists layouts
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: netlists layouts
	$(PY) -m pytest -q
	@$(MAKE) --no-print-directory signoff

# kit fits and DO-CDTA sizing, with the sizing report
fit: $(VENV)/done
	$(PY) -m ingle.design.fit

# loop model table with its second simulations
loop: $(VENV)/done
	$(PY) -m ingle.design.model

sizing: $(VENV)/done
	$(PY) -m ingle.design.sizing
	$(PY) -m netlist.cells
	$(PY) -m ingle.design.check
	$(PY) -m ingle.design.report

# studies outside CI
study-mirror-pole:
	mkdir -p build/study/mirror_pole
	cp "$(PDK_ROOT)/sky130A/libs.tech/combined/spinit" build/study/mirror_pole/.spiceinit
	printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice tt\n' "$(PDK_ROOT)" > build/study/mirror_pole/models.spice
	cd build/study/mirror_pole && ngspice -b ../../../benches/study/mirror_pole.sp

clean:
	rm -rf build
