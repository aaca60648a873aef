# ------------------------------------------------------------------------------
# Makefile  Tulip-Span build, tests and sign-off
# ------------------------------------------------------------------------------

CONFIG  := signoff/tulip_span.toml
SIGNOFF := signoff
CORES   ?= $(shell nproc)
space   := $(subst ,, )

.PHONY: all model layout netlists test loop loop-behavioural locked-step signoff check pending crossings clean

all: model layout

# ------------------------------------------------------------------------------
# Measurements and their tests
# ------------------------------------------------------------------------------
model:
	$(MAKE) -C model

test: model
	$(MAKE) -C model test
	bash tests/gain_spread.sh
	bash tests/locked_step.sh
	bash tests/flow_figures.sh
	bash tests/tuning_sweep.sh

# ------------------------------------------------------------------------------
# Ring and band bank: generated netlists, and the layout (GDS in build/layout,
# never committed)
# ------------------------------------------------------------------------------
netlists:
	python3 spice/make_vco.py > spice/vco.sp

PYTHON_EXE ?= python3

layout: build/layout/vco.gds

build/layout/vco.gds: layout/vco.py spice/make_vco.py
	$(PYTHON_EXE) layout/vco.py $@

# ------------------------------------------------------------------------------
# Swapped band elements on a patched copy in build/, outside CI
# ------------------------------------------------------------------------------
# e.g. make fault-band-elements FAULT_CORNERS=fast
FAULT_CORNERS ?= tt slow fast
.PHONY: fault-band-elements

fault-band-elements: model layout
	bash tests/band_elements_fault.sh $(FAULT_CORNERS)

# ------------------------------------------------------------------------------
# Main job: loop model fitted at one corner, e.g. make dynamics CORNER=slow
# ------------------------------------------------------------------------------
.PHONY: dynamics

# The bench's own log goes to build/sim/model_CORNER.log. The target fails only
# when the bench stops early, and names the rows that it misses otherwise.
dynamics: model layout
	@mkdir -p build/sim
	@rm -rf build/sim/model_$(CORNER)
	@echo "model bench at $(CORNER), about 10 minutes, log in build/sim/model_$(CORNER).log"
	@-$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/sim/model_$(CORNER) -j 1 \
	    > build/sim/model_$(CORNER).log 2>&1
	@bash benches/model_summary.sh build/sim/model_$(CORNER) build/sim/model_$(CORNER).log $(CORNER)

# ------------------------------------------------------------------------------
# Loop at 2.8 GHz on transistors
# ------------------------------------------------------------------------------
# The two-run scheme of CI at one corner, e.g. make loop CORNER=slow
CORNER       ?= tt
LOOP_CORNERS ?= tt slow fast
.PHONY: loop-whole loop-swap jitter

loop: model layout
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out build/sim/loop_$(CORNER) -j 1

# The loop bench's jitter estimate alone: band, fit and noise runs, e.g.
# make jitter CORNER=slow
jitter: model layout
	$(SIGNOFF) sim $(CONFIG) loop_noise --corner $(CORNER) --out build/sim/jitter_$(CORNER) -j 1

# Every block on transistors for 0.5 us, once a corner outside CI
loop-whole: model layout
	set -e; for corner in $(LOOP_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) loop_whole --corner $$corner --out build/sim/loop_whole_$$corner -j 1; \
	done

loop-behavioural: model layout
	$(SIGNOFF) sim $(CONFIG) loop_behavioural --corner tt --out build/sim/loop_behavioural -j 1

# Stand-ins for every cell not named, e.g. make loop-swap CELLS="xor_pd mssf"
loop-swap: model layout
	LOOP_SWAPPED="$(CELLS)" $(SIGNOFF) sim $(CONFIG) loop_swap --corner tt \
	    --out build/sim/loop_swap_$(subst $(space),_,$(strip $(CELLS))) -j 1

# The loop bench's locked run again at a 1.8 ps cap, from finished loop bench
# folders, e.g. make locked-step LOCKED_RUNS=/work/ci/main/build/signoff/tulip_span/spec/loop
CORNERS     ?= tt slow fast
LOCKED_RUNS ?= build/signoff/tulip_span/spec/loop

locked-step: model
	bash benches/locked_step.sh $(LOCKED_RUNS) $(CORNERS)

# ------------------------------------------------------------------------------
# Trim map from the loop model fitted at every corner
# ------------------------------------------------------------------------------
# The model bench may fail its own analysis with the old map, so only its fit
# files are needed here, and a missing one stops the target.
TRIM_RUNS := build/trim_map/spec/model
.PHONY: trim-map

trim-map: model layout
	rm -rf build/trim_map
	-$(SIGNOFF) sim $(CONFIG) model --corner tt,slow,fast --out build/trim_map -j 3
	build/bin/loopmodel trim-map --fit $(TRIM_RUNS)/tt/fit/fit.txt \
	    --fit $(TRIM_RUNS)/slow/fit/fit.txt --fit $(TRIM_RUNS)/fast/fit/fit.txt \
	    --out rtl/trim_map.svh

# ------------------------------------------------------------------------------
# Control logic: lint, synthesis and bench, then the reset test
# ------------------------------------------------------------------------------
.PHONY: logic reset

logic: model
	$(SIGNOFF) sim $(CONFIG) logic --out build/logic_bench -j 1

reset:
	$(SIGNOFF) sim $(CONFIG) reset --out build/reset -j 1

# ------------------------------------------------------------------------------
# Control logic through the stock OpenROAD flow, timed at slow and fast
# ------------------------------------------------------------------------------
# The flow runs on three threads (FLOW_CORES) in build/sim/flow.
FLOW_CORES ?= 3
.PHONY: flow

flow:
	rm -rf build/sim/flow
	NUM_CORES=$(FLOW_CORES) $(SIGNOFF) sim $(CONFIG) flow --out build/sim/flow -j 1

# ------------------------------------------------------------------------------
# Sign-off, whole, on every configuration
# ------------------------------------------------------------------------------
# The drawn vco's run is short, so it runs beside the main one and prints after it.
signoff: model layout
	mkdir -p build
	signoff run signoff/vco.toml -j 3 > build/signoff_vco.log 2>&1 & drawn=$$!; \
	status=0; signoff run signoff/tulip_span.toml -j $(CORES) || status=$$?; \
	drawn_status=0; wait $$drawn || drawn_status=$$?; \
	cat build/signoff_vco.log; \
	[ $$status = 0 ] && [ $$drawn_status = 0 ]

# ------------------------------------------------------------------------------
# Bands at the kit's wire corners, outside CI
# ------------------------------------------------------------------------------
# The extraction is nominal at every corner; the kit scales wire capacitance by
# 1.1 at slow and 0.9 at fast. Results in build/wire_corner/summary.txt.
.PHONY: wire-corner

wire-corner: model layout
	rm -rf build/wire_corner
	mkdir -p build/wire_corner
	-WIRE_SCALE=1.1 $(SIGNOFF) sim $(CONFIG) bands_wire --corner slow --samples 0 \
	    --out build/wire_corner/slow -j 1 > build/wire_corner/slow.log 2>&1
	-WIRE_SCALE=0.9 $(SIGNOFF) sim $(CONFIG) bands_wire --corner fast --samples 0 \
	    --out build/wire_corner/fast -j 1 > build/wire_corner/fast.log 2>&1
	grep -h '^bands_wire' build/wire_corner/slow.log build/wire_corner/fast.log \
	    | tee build/wire_corner/summary.txt
	test $$(wc -l < build/wire_corner/summary.txt) = 2

# ------------------------------------------------------------------------------
# V2I over temperature and supply, outside CI
# ------------------------------------------------------------------------------
# The tune-to-latch ratio at -40, 27 and 125 C and the V2I's slope times vdd at
# 1.14 and 1.26 V, at each corner. Results in build/tuning_sweep/summary.txt.
.PHONY: tuning-sweep

tuning-sweep:
	bash benches/tuning_sweep.sh build/tuning_sweep $(CORNERS)

# The tuning path's start-up from a supply ramp, outside CI (signoff/startup.toml)
.PHONY: tail-start

tail-start:
	rm -rf build/tail_start
	$(SIGNOFF) sim signoff/startup.toml tail_start --corner tt,slow,fast --samples 0 --at temp=-40,27,125 \
	    --out build/tail_start -j 3

# ------------------------------------------------------------------------------
# Shortest benches at the crossings of the ranges, outside CI
# ------------------------------------------------------------------------------
# The block benches run two at a time, and the bands bench and the model bench,
# which run two ngspice sessions themselves, alone. The model bench runs at the
# crossings in CROSSING_MODEL_AT, those for which its fit has a ring frequency
# estimate. A missed row is recorded, while a run that crashes or prints no
# figures fails the target. Results in build/crossings/summary.txt, or under
# CROSSING_OUT for a rerun of a few, e.g. make crossings CROSSINGS=slow_cold
# CROSSING_BENCHES=vco CROSSING_RING_BENCHES= CROSSING_MODEL_AT= CROSSING_OUT=build/crossings_rerun
CROSSING_CONFIG       := signoff/crossings.toml
CROSSING_OUT          ?= build/crossings
CROSSINGS             ?= slow_cold fast_hot_low ss_bcs ff_wcs
CROSSING_RING_BENCHES ?= bands
CROSSING_MODEL_AT     ?= slow_cold
CROSSING_BENCHES      ?= vco mssf prog_counter monitor_fe cml2cmos nonoverlap cml_div2 \
                         xor_pd tspc_div2 ctrl_ref bias out_buffer v2i

crossings: model layout
	rm -rf $(CROSSING_OUT)
	CROSSINGS="$(CROSSINGS)" CROSSING_BENCHES="$(CROSSING_BENCHES)" \
	    CROSSING_RING_BENCHES="$(CROSSING_RING_BENCHES)" CROSSING_MODEL_AT="$(CROSSING_MODEL_AT)" \
	    bash benches/crossings.sh $(CROSSING_CONFIG) $(CROSSING_OUT)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
