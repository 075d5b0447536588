# adamant-rail: build, simulate and sign off.
#   make layout                the drawn core: build/layout/core.gds (Magic and the kit's generators)
#   make extracted             the core's extraction and its simulated copy (pass junctions zeroed)
#   make main                  the main bench (whole macro, cold start and a burst) at typical
#   make sim BENCH=dc CORNER=ss_cold   one bench at one corner (no mismatch samples)
#   make test                  the unit tests, then `signoff run` on each configuration
#   make step-mismatch         bench step over 10 fixed-seed mismatch samples (recorded, not in CI)
#   make plots RUN="..."       doc/main_tt.png from the last whole run (needs matplotlib)
SIGNOFF  ?= signoff
PYTHON   ?= python3
BENCH    ?= main
CORNER   ?= tt
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build deps layout extracted main sim test signoff step-mismatch plots clean

MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PDK_ROOT ?= /opt/pdk

all: build

build: build/sequencer.vvp build/extracted/core_sim.spice

layout: build/layout/core.gds

extracted: build/extracted/core_sim.spice

build/layout/core.gds: layout/core.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep "Magic DRC errors" build/layout/magic.log

# The simulated copy of the core's extraction: the pass devices' p+/n-well junctions live in the
# parasitic PNPs of rail_analog, so they carry no area here (checked on the way).
build/extracted/core_sim.spice: build/layout/core.gds ip/core.spice signoff/core.toml layout/zero_pass_junctions.py
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) layout/zero_pass_junctions.py build/extracted/core.spice $@

build/sequencer.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -s sequencer_cosim -o $@ $^

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --no-cache-dir -q numpy pytest

main: build deps
	$(SIGNOFF) sim signoff/rail.toml main --corner tt --samples 0

sim: build deps
	$(SIGNOFF) sim signoff/rail.toml $(BENCH) --corner $(CORNER) --samples 0

test: build deps
	$(PYTHON) -m pytest -q tests
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done
	@$(PYTHON) benches/post/runtable.py build/signoff/rail/report.json

signoff: build deps
	@for c in $(CONFIGS); do $(SIGNOFF) run $$c || exit 1; done

step-mismatch: build deps
	$(SIGNOFF) sim signoff/rail.toml step --corner tt --samples 10

# The datasheet's main curve, from the last `make test` (or `signoff run`) at typical.
plots:
	$(PYTHON) doc/plot_main.py build/signoff/rail/spec/main/tt/wave.txt doc/main_tt.png "$(RUN)"

clean:
	rm -rf build
