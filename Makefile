# ---------------------------------------------------------------------------
# Makefile: netlists, layouts, sign-off and tests
# ---------------------------------------------------------------------------
# python3.11 where it is on PATH, because python3 may be another version
PYTHON  ?= $(if $(shell command -v python3.11),python3.11,python3)
VENV    := .venv
PY      := $(VENV)/bin/python
GDS     := build/gds
CONFIGS := signoff/primitives.toml signoff/qosc.toml

SOURCES := $(wildcard ingle/*.py ingle/*/*.py) ingle/tech/rules.toml design/do_cdta.toml

.PHONY: all venv netlists layouts check-rings signoff test fit sizing loop noise bench-time pair-caps layout-caps \
        qosc-caps wiring-share mc crossings study-mirror-pole study-injection-op clean

all: netlists layouts

# Python environment
venv: $(VENV)/done
$(VENV)/done: requirements.txt
	$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11) and "Python 3.11 is needed")'
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# schematics: primitives typed out from the generators, DO-CDTA and
# oscillator rendered from design/do_cdta.toml, with the oscillator benches
netlists: $(VENV)/done
	$(PY) -m netlist.primitives
	$(PY) -m netlist.mimcc
	$(PY) -m netlist.rings
	$(PY) -m netlist.cells
	$(PY) -m benches.render

# layouts: the primitives at three sizes, the DO-CDTA and the oscillator
layouts: $(GDS)/done
$(GDS)/done: $(VENV)/done $(SOURCES)
	$(PY) -m ingle.primitives.build $(GDS)
	$(PY) -m ingle.cells.do_cdta $(GDS)
	$(PY) -m ingle.cells.qosc $(GDS)
	touch $@

# each differential pair inside a tap ring of its own, the DO-CDTA's named
check-rings: layouts
	$(PY) -m ingle.checks.rings $(GDS)/ring_p_*.gds
	regions=$$($(PY) -m ingle.cells.do_cdta --ring-regions) && \
	    $(PY) -m ingle.checks.rings $(GDS)/do_cdta.gds $$regions

# sign-off of every configuration, after the pending list
signoff: all
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all
	$(PY) -m pytest -q
	@$(MAKE) --no-print-directory check-rings
	@$(MAKE) --no-print-directory signoff

# kit fits and DO-CDTA sizing, with the sizing report
fit: $(VENV)/done
	$(PY) -m ingle.design.fit

# loop model table with its second simulations
loop: $(VENV)/done
	$(PY) -m ingle.design.model

# DO-CDTA sizing, its ngspice check and the report, numpy held to one
# thread beside the ngspice workers
sizing: $(VENV)/done
	$(PY) -m ingle.design.sizing
	$(PY) -m netlist.cells
	$(PY) -m benches.render
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PY) -m ingle.design.check
	$(PY) -m ingle.design.report

# injected noise level of node 1 from .noise at every corner, then the benches
noise: netlists
	$(PY) -m ingle.design.noise_level
	$(PY) -m benches.render

# drain junction and wiring capacitance of the extracted pairs
pair-caps: layouts
	signoff extract signoff/primitives.toml diffpair_s diffpair_m diffpair_l
	$(PY) -m ingle.measure.parasitics build/extracted/diffpair_s.spice build/extracted/diffpair_m.spice \
	    build/extracted/diffpair_l.spice

# extracted node capacitances of the DO-CDTA, and the loop model with them,
# numpy held to one thread beside the ngspice workers
layout-caps: layouts
	signoff extract signoff/qosc.toml do_cdta
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PY) -m ingle.design.wiring build/extracted/do_cdta.spice

# node1 and node2 of the extracted oscillator against the hand figure of
# their drawn shapes
qosc-caps: layouts
	signoff extract signoff/qosc.toml do_cdta qosc
	$(PY) -m ingle.measure.nodecaps build/extracted/qosc.spice build/extracted/do_cdta.spice

# wiring share of node1 and node2 in the oscillator's extraction that signoff
# run leaves, against the sizing's WIRING_SHARE; .ci/run calls it after
# make test
wiring-share: $(VENV)/done
	$(PY) -m ingle.design.wiring_share build/signoff/qosc/netlists/qosc.spice

# one start-up run at ss_cold, nominal sample, on one core
bench-time: netlists
	@start=$$(date +%s.%N); \
	taskset -c 0 signoff sim signoff/qosc.toml startup --corner ss_cold --samples 0 > build/bench-time.log 2>&1 || \
	    { cat build/bench-time.log; exit 1; }; \
	end=$$(date +%s.%N); \
	grep -q 'started=1' build/bench-time.log || { cat build/bench-time.log; echo "bench-time: the run did not start" >&2; exit 1; }; \
	awk -v s=$$start -v e=$$end 'BEGIN { printf "bench-time: one start-up run at ss_cold on one core took %.1f s\n", e - s }'

# signoff sim calls outside CI, each recorded in a log with its command and
# commit, on at most SIM_CORES cores at once
SIM_CORES  ?= 6
SIM_CALL   := $(PY) -m ingle.measure.runs

# mismatch populations on the extracted netlist: each call writes into its
# own folder of build/mc, with its log beside it, and every run of the call
# must have given its figures before the next call starts
MC_STARTUP ?= 500
MC_SAMPLES ?= 40
MC_CORNERS := tt ss_cold ff_hot
MC         := build/mc
MC_CHECK   := $(PY) -m ingle.measure.population check

mc: all
	rm -rf $(MC)
	@set -e; for corner in $(MC_CORNERS); do \
	    $(SIM_CALL) $(MC)/startup_$${corner}_1.62.log -- signoff sim signoff/qosc.toml startup --corner $$corner \
	        --samples $(MC_STARTUP) --at vdd=1.62 -j $(SIM_CORES) --out $(MC)/startup_$${corner}_1.62; \
	    $(MC_CHECK) $(MC)/startup_$${corner}_1.62 startup $$corner 1.62 $(MC_STARTUP); \
	    for vdd in 1.62 1.8; do \
	        $(SIM_CALL) $(MC)/tran_$${corner}_$$vdd.log -- signoff sim signoff/qosc.toml tran --corner $$corner \
	            --samples $(MC_SAMPLES) --at vdd=$$vdd -j $(SIM_CORES) --out $(MC)/tran_$${corner}_$$vdd; \
	        $(MC_CHECK) $(MC)/tran_$${corner}_$$vdd tran $$corner $$vdd $(MC_SAMPLES); \
	    done; \
	    $(SIM_CALL) $(MC)/tune_$${corner}_1.8.log -- signoff sim signoff/qosc.toml tune --corner $$corner \
	        --samples $(MC_SAMPLES) --at vdd=1.8 -j $(SIM_CORES) --out $(MC)/tune_$${corner}_1.8; \
	    $(MC_CHECK) $(MC)/tune_$${corner}_1.8 tune $$corner 1.8 $(MC_SAMPLES); \
	    $(SIM_CALL) $(MC)/tune_$${corner}_1.62.log -- signoff sim signoff/qosc.toml tune --corner $$corner \
	        --samples $(MC_SAMPLES) --at vdd=1.62 -j $(SIM_CORES) --out $(MC)/tune_$${corner}_1.62; \
	    $(MC_CHECK) $(MC)/tune_$${corner}_1.62 tune $$corner 1.62 $(MC_SAMPLES); \
	done
	$(PY) -m ingle.measure.population summary $(MC) --corners $(MC_CORNERS) --startup $(MC_STARTUP) \
	    --samples $(MC_SAMPLES)

# the crossings of signoff/crossings.toml on the extracted netlist at 1.62 V,
# and the tune bench at ss_hot at 1.62 V and 1.8 V, nominal sample; a missed
# limit is reported in the summary, a failed run fails
CROSSINGS        := build/crossings
CROSSING_CORNERS := ss_hot,ff_cold,ff_hot_1v62,ff_rc_high,ss_rc_low

crossings: all
	rm -rf $(CROSSINGS)
	$(SIM_CALL) $(CROSSINGS)/run.log -- signoff sim signoff/crossings.toml startup tran --corner $(CROSSING_CORNERS) \
	    --samples 0 --at vdd=1.62 -j $(SIM_CORES) --out $(CROSSINGS)/run
	$(SIM_CALL) $(CROSSINGS)/tune.log -- signoff sim signoff/crossings.toml tune --corner ss_hot \
	    --samples 0 --at vdd=1.62,1.8 -j $(SIM_CORES) --out $(CROSSINGS)/tune
	$(PY) -m ingle.measure.crossings $(CROSSINGS)/run $(CROSSINGS)/run.log \
	    --tune $(CROSSINGS)/tune $(CROSSINGS)/tune.log --out $(CROSSINGS)/summary.txt

# studies outside CI
study-mirror-pole:
	mkdir -p build/study/mirror_pole
	cp "$(PDK_ROOT)/sky130A/libs.tech/combined/spinit" build/study/mirror_pole/.spiceinit
	printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice tt\n' "$(PDK_ROOT)" > build/study/mirror_pole/models.spice
	cd build/study/mirror_pole && ngspice -b ../../../benches/study/mirror_pole.sp

# every node of the oscillator's schematic against node 2 at the operating
# point of each bench, for the injection guard's window
study-injection-op: netlists
	$(PY) -m ingle.design.injection_op

clean:
	rm -rf build
