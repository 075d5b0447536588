# adamant-rail: build, simulate and sign off.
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

.PHONY: all build deps main sim test signoff step-mismatch plots clean

all: build

build: build/sequencer.vvp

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
