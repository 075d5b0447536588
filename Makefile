# adamant-rail: build, simulate and sign off.
#   make layout                the drawn core: build/layout/core.gds (Magic and the kit's generators)
#   make extracted             the core's extraction and its simulated copy (pass junctions zeroed)
#   make layout-plot           doc/core_layout.png from the drawn core (KLayout's module in $PYTHON_EXE)
#   make main                  the main bench (whole macro, cold start and a burst) at typical
#   make sim BENCH=dc CORNER=ss_cold   one bench at one corner (no mismatch samples)
#   make test                  the unit tests, then `signoff run` on each configuration
#   make step-mismatch         bench step over 10 fixed-seed mismatch samples (recorded, not in CI)
#   make plots RUN="..."       doc/main_tt.png from the last whole run (needs matplotlib)
#   make loopgain              loop gain by injection at FB, 0.05 and 2 mA, three corners, into
#                              doc/loopgain.md (plain ngspice, not signed off); -j2 runs two at once
#   make crossings             each block's shortest bench at the four crossings of the ranges
#                              (signoff/crossings/, not in CI) into doc/crossings.md; -j2 runs two
SIGNOFF  ?= signoff
PYTHON   ?= python3
BENCH    ?= main
CORNER   ?= tt
JOBS     ?= 2
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build deps layout layout-plot extracted main sim test test-pytest signoff step-mismatch plots loopgain crossings clean

MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PDK_ROOT ?= /opt/pdk

all: build

build: build/sequencer.vvp build/layout/core.gds build/extracted/core_sim.spice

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

# The layout's picture for the datasheet.
PYTHON_EXE ?= python3
layout-plot: build/layout/core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py build/layout/core.gds doc/core_layout.png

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

# The unit tests and the sign-off run of each configuration start together (one make job each,
# lines kept whole by -Oline): the rail run is the longest, and the unit tests and the core's run
# use the cores that its first minutes leave idle. Any part that fails fails the target.
TEST_PARTS := test-pytest $(patsubst signoff/%.toml,test-signoff-%,$(CONFIGS))

test: build deps
	@$(MAKE) --no-print-directory -Oline -j$(words $(TEST_PARTS)) $(TEST_PARTS)
	@$(PYTHON) benches/post/runtable.py build/signoff/rail/report.json

test-pytest:
	$(PYTHON) -m pytest -q tests

test-signoff-%:
	@echo "== signoff run signoff/$*.toml"
	$(SIGNOFF) run signoff/$*.toml

signoff: build deps
	@for c in $(CONFIGS); do $(SIGNOFF) run $$c || exit 1; done

step-mismatch: build deps
	$(SIGNOFF) sim signoff/mismatch/rail.toml step --corner tt --samples 10 -j $(JOBS) --out build/mismatch

# The datasheet's main curve, from the last `make test` (or `signoff run`) at typical.
plots:
	$(PYTHON) doc/plot_main.py build/signoff/rail/spec/main/tt/wave.txt doc/main_tt.png "$(RUN)"

# Loop gain (benches/loopgain.sp, benches/post/loopgain.py). Each run folder gets a .spiceinit with
# the kit's own start-up lines (libs.tech/ngspice/spinit: hsa compatibility, no model check; without
# them some bins stop the run at ss_cold and ff_hot on BSIM4's parameter check). Each run's header holds the corner's
# models, temperature and parameters, the tones and the run's length.
PDK_LIB  ?= $(PDK_ROOT)/sky130A/libs.tech/combined
LG_CORNERS ?= tt ss_cold ff_hot
LG_LOADS   ?= 0.05 2
LG_RUNS  := $(foreach c,$(LG_CORNERS),$(foreach l,$(LG_LOADS),build/loopgain/$(c)_$(l)))
lg_fet_tt := tt
lg_fet_ss_cold := ss
lg_fet_ff_hot := ff
lg_rc_tt := res_typical__cap_typical
lg_rc_ss_cold := res_high__cap_high
lg_rc_ff_hot := res_low__cap_low
lg_pr_tt := nom
lg_pr_ss_cold := high
lg_pr_ff_hot := low
lg_set_tt := temp=27 vdd=1.8 vin=5.2
lg_set_ss_cold := temp=-40 vdd=1.62 vin=5.0
lg_set_ff_hot := temp=125 vdd=1.98 vin=5.4
# 0.05 mA: base 2.5 kHz (400 us window); 2 mA: base 10 kHz (100 us window)
lg_tones_0.05 := f0=2.5k f1=5k f2=10k f3=20k f4=40k tinj=20u tstop=420u
lg_tones_2 := f0=10k f1=40k f2=80k f3=160k f4=320k tinj=40u tstop=170u

loopgain: $(addsuffix /wave.txt,$(LG_RUNS))
	$(PYTHON) benches/post/loopgain.py --out doc/loopgain.md $(LG_RUNS)

build/loopgain/%/wave.txt: benches/loopgain.sp benches/source.inc $(wildcard ip/*.spice)
	@mkdir -p $(@D)
	@c=$$(echo $* | sed 's/_[0-9.]*$$//'); l=$$(echo $* | sed 's/.*_//'); \
	$(MAKE) --no-print-directory -s lg-header C=$$c L=$$l OUT=$(@D)/run.sp
	@printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(@D)/.spiceinit
	cd $(@D) && ngspice -b run.sp > run.log 2>&1

lg-header:
	@{ echo "* loop gain run, corner $(C), $(L) mA"; \
	  echo "* corner $(C)"; \
	  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	  for f in continuous/parameters_fet_$(lg_fet_$(C)).spice continuous/parameters_res_$(lg_pr_$(C)).spice \
	    continuous/parameters_cap_$(lg_pr_$(C)).spice continuous/models_global.spice continuous/models_fet.spice \
	    continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
	    continuous/models_capacitors.spice corners/$(lg_fet_$(C)).spice corners/$(lg_fet_$(C))/specialized_cells.spice \
	    rescap/$(lg_rc_$(C)).spice rescap/$(lg_rc_$(C))__lin.spice; do echo ".include $(PDK_LIB)/$$f"; done; \
	  echo ".temp $(word 2,$(subst =, ,$(word 1,$(lg_set_$(C)))))"; \
	  echo ".param $(wordlist 2,3,$(lg_set_$(C))) load=$(L) $(lg_tones_$(L)) amp=0.7m"; \
	  for f in ip/core.spice ip/erramp.spice ip/bias.spice ip/pgcomp.spice ip/lshift.spice ip/divider.spice \
	    benches/source.inc benches/loopgain.sp; do echo ".include $(CURDIR)/$$f"; done; } > $(OUT)

# Crossings: core_knee on the core alone (signoff/crossings/core.toml), biasup and start on the
# macro (signoff/crossings/rail.toml). One folder a run, build/crossings/BENCH-CORNER; its console
# output goes to BENCH-CORNER.log and its exit code and commit to BENCH-CORNER.rc. `signoff sim`
# exits 1 on a missed row, so the code is recorded, not obeyed: the document judges each run.
CROSSINGS  ?= slow_cold_high fast_hot_low fast_rc_high slow_rc_low
CROSS_BENCHES ?= start core_knee biasup
CROSS_RUNS := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSSINGS),build/crossings/$(b)-$(c)))
cross_cfg_core_knee := core
cross_cfg_biasup := rail
cross_cfg_start := rail
CROSS_SOURCES := $(wildcard ip/*.spice benches/*.sp benches/*.inc benches/post/rail_post.py \
  benches/post/stress.py signoff/*.toml signoff/crossings/*.toml) layout/core.tcl \
  build/sequencer.vvp build/extracted/core_sim.spice

crossings: $(addsuffix .rc,$(CROSS_RUNS))
	$(PYTHON) benches/post/crossings.py --out doc/crossings.md $(CROSS_RUNS)

build/crossings/%.rc: $(CROSS_SOURCES) | deps
	@mkdir -p build/crossings
	@b=$(firstword $(subst -, ,$*)); c=$(word 2,$(subst -, ,$*)); \
	echo "== crossings: $$b at $$c"; \
	cfg=signoff/crossings/$(cross_cfg_$(firstword $(subst -, ,$*))).toml; \
	commit=$$(git rev-parse --short HEAD); git diff --quiet HEAD -- ip layout benches signoff || commit="$$commit+"; \
	$(SIGNOFF) sim $$cfg $$b --corner $$c --samples 0 --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	printf 'exit %s\ncommit %s\nconfig %s\n' $$? $$commit $$cfg > $@; \
	tail -n 1 build/crossings/$*.log

clean:
	rm -rf build
