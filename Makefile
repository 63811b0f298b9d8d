# Kradex build and checks

PYTHON ?= python3
CONFIG := signoff/kradex.toml
CORNER ?= tt
BENCH ?= lane

.PHONY: setup lane bench test check signoff plots clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Strobe delay line: code sweep with drift figures, then code stepping
.PHONY: dly
dly:
	signoff sim $(CONFIG) dly --corner $(CORNER)
	signoff sim $(CONFIG) dly_switch --corner $(CORNER)

# Logic
RTL := rtl/kradex_pkg.sv $(filter-out rtl/kradex_pkg.sv,$(sort $(wildcard rtl/*.sv)))

.PHONY: lint logic reset dbi-golden

lint:
	@mkdir -p build/lint
	verilator --lint-only -Wall --top-module kradex_ctrl $(RTL)
	yosys -e '.*' -q -l build/lint/yosys.log -p "read_slang $(RTL); synth -top kradex_ctrl"
	@grep -q "Build succeeded: 0 errors, 0 warnings" build/lint/yosys.log \
		|| { echo "lint: read_slang reported warnings"; exit 1; }
	@echo "lint: no warnings"

logic:
	signoff sim $(CONFIG) logic --corner tt

reset:
	signoff sim $(CONFIG) reset --corner tt

dbi-golden:
	$(PYTHON) scripts/dbi_golden.py > tests/cases/dbi_golden.hex

# Model
MODEL_RUN := build/signoff/kradex.sim.model/spec/model

.PHONY: model model-cases budget

model:
	signoff sim $(CONFIG) model --corner $(CORNER)

model-cases:
	signoff sim $(CONFIG) model --corner tt
	cp $(MODEL_RUN)/tt/kradex_params.svh tests/cases/kradex_params_tt.svh
	signoff sim $(CONFIG) model --corner ff
	cp $(MODEL_RUN)/ff/kradex_params.svh tests/cases/kradex_params_ff.svh

budget:
	$(PYTHON) scripts/timing_budget.py $(MODEL_RUN)/$(CORNER)

# Crossed corners, outside CI
CROSSED_BENCHES := serialiser driver channel pdn_z rx_div sampler vref vref_kick rx_slice dly dly_switch
CROSSINGS := slow_cold fast_hot_lowv slow_rc_low fast_rc_high
CORNER_slow_cold := ss
CORNER_fast_hot_lowv := ff
CORNER_slow_rc_low := ss
CORNER_fast_rc_high := ff
CROSSING_slow_cold := temp=0 wscale=1
CROSSING_fast_hot_lowv := temp=105 vdd=0.665 vddq=0.665 wscale=1
CROSSING_slow_rc_low := rscale=0.8 cscale=0.8 wscale=1
CROSSING_fast_rc_high := rscale=1.2 cscale=1.2 wscale=1

# Leave out a key where neither the deck nor its cells use it, because signoff
# refuses a key that the deck never names. wscale is pinned to 1 so that the
# doubled-wire rows run once at the crossing instead of adding a second run.
CROSSED_UNUSED_vdd := pdn_z
CROSSED_UNUSED_vddq := serialiser rx_div
CROSSED_UNUSED_rscale := serialiser driver rx_div dly dly_switch
CROSSED_UNUSED_wscale := pdn_z vref
crossed_keys = $(foreach key,$(CROSSING_$(1)),$(if $(filter $(2),$(CROSSED_UNUSED_$(firstword $(subst =, ,$(key))))),,--at $(key)))

CROSSED_LOGS := $(foreach crossing,$(CROSSINGS),$(patsubst %,build/crossed/$(crossing)/%.log,$(CROSSED_BENCHES)))

.PHONY: crossed $(CROSSED_LOGS)

# Run with make -k -j2 crossed
crossed: $(CROSSED_LOGS)

$(CROSSED_LOGS): build/crossed/%.log:
	@mkdir -p $(@D)
	@echo "crossed: $*"
	/usr/bin/time -f "cpu: %U s user, %S s system, %e s elapsed" \
		signoff sim $(CONFIG) $(notdir $*) --corner $(CORNER_$(patsubst %/,%,$(dir $*))) \
		$(call crossed_keys,$(patsubst %/,%,$(dir $*)),$(notdir $*)) \
		-j 1 --out build/crossed/$* > $@ 2>&1

# Doubled wire loads at every corner, outside CI (CI runs the printed rows at ss).
# The lane runs the model and training first, so it gives the trained codes too.
WIRE2_BENCHES := lane pdn dly dly_switch serialiser driver rx_div rx_slice sampler vref_kick
WIRE2_LOGS := $(foreach corner,tt ss ff,$(patsubst %,build/wire2/$(corner)/%.log,$(WIRE2_BENCHES)))

.PHONY: wire2 $(WIRE2_LOGS)

# Run with make -k -j4 wire2
wire2: $(WIRE2_LOGS)

$(WIRE2_LOGS): build/wire2/%.log:
	@mkdir -p $(@D)
	@echo "wire2: $*"
	/usr/bin/time -f "cpu: %U s user, %S s system, %e s elapsed" \
		signoff sim $(CONFIG) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --at wscale=2 \
		-j 1 --out build/wire2/$* > $@ 2>&1

# IBIS model of the DQ driver, all four drive codes at tt, ss and ff. signoff compares the
# built file with the committed one, so run ibis-commit after a change to the driver.
.PHONY: ibis ibis-commit

ibis:
	$(PYTHON) scripts/ibis_gen.py --out build/ibis/kradex_dq.ibs --work build/ibis/runs

ibis-commit: ibis
	cp build/ibis/kradex_dq.ibs ibis/kradex_dq.ibs

# Logic through the OpenROAD flow, then its layout plot
.PHONY: flow layout-plot

flow:
	signoff sim $(CONFIG) flow --corner tt

layout-plot:
	$(PYTHON) scripts/plot_layout.py

test:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)

check: test ibis signoff

# Plots from finished runs. Give the ss and ff lane runs their own --out folders
# (build/signoff/kradex.sim.lane_ss, _ff), because every signoff sim empties its folder.
LANE_TT_RUN ?= build/signoff/kradex.sim.lane/spec/lane/tt
LANE_SS_RUN ?= build/signoff/kradex.sim.lane_ss/spec/lane/ss
LANE_FF_RUN ?= build/signoff/kradex.sim.lane_ff/spec/lane/ff
TRAINING_RUN ?= build/signoff/kradex.sim.model/spec/model/tt
BATHTUB_RUNS ?= $(LANE_SS_RUN) $(LANE_TT_RUN) $(LANE_FF_RUN)

plots:
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py $(LANE_TT_RUN) doc/plots/eye_tt.png --corner tt
	$(PYTHON) scripts/plot_eye.py $(LANE_SS_RUN) doc/plots/eye_ss.png --corner ss
	$(PYTHON) scripts/plot_training.py $(TRAINING_RUN) doc/plots/training_tt.png
	$(PYTHON) scripts/plot_bathtub.py doc/plots/bathtub_ss.png $(BATHTUB_RUNS)

# Long sampler mismatch run at tt, outside CI. The short bench run gives the corner's
# header and cells, then the same search runs over MC_LONG_SAMPLES draws.
MC_LONG := build/sampler_mc_long
MC_LONG_SAMPLES ?= 512
MC_LONG_RUN := $(MC_LONG)/sim/spec/sampler_mc/tt

.PHONY: sampler-mc-long

sampler-mc-long:
	@mkdir -p $(MC_LONG)
	signoff sim $(CONFIG) sampler_mc --corner tt -j 1 --out $(MC_LONG)/sim
	/usr/bin/time -f "cpu: %U s user, %S s system, %e s elapsed" \
		$(PYTHON) scripts/sampler_mc.py --samples $(MC_LONG_SAMPLES) --max-sigma 6.8 \
		--header $(MC_LONG_RUN)/header.spice --netlist $(MC_LONG_RUN)/cells.spice \
		--out $(MC_LONG)/run > $(MC_LONG).log 2>&1; \
		status=$$?; cat $(MC_LONG).log; exit $$status

# Short code sequence of the delay line mismatch run against a full sweep of one seed,
# outside CI. The ss bench run gives the corner's header and cells, unless DLY_MC_RUN
# already holds them.
DLY_MC_COMPARE := build/dly_mc_compare
DLY_MC_SEED ?= 4
DLY_MC_RUN ?= $(DLY_MC_COMPARE)/sim/spec/dly_mc/ss

.PHONY: dly-mc-compare

dly-mc-compare:
	@mkdir -p $(DLY_MC_COMPARE)
	test -f $(DLY_MC_RUN)/header.spice || signoff sim $(CONFIG) dly_mc --corner ss -j 1 --out $(DLY_MC_COMPARE)/sim
	/usr/bin/time -f "cpu: %U s user, %S s system, %e s elapsed" \
		$(PYTHON) scripts/dly_mc.py --compare $(DLY_MC_SEED) \
		--header $(DLY_MC_RUN)/header.spice --netlist $(DLY_MC_RUN)/cells.spice \
		--out $(DLY_MC_COMPARE)/run > $(DLY_MC_COMPARE).log 2>&1; \
		status=$$?; cat $(DLY_MC_COMPARE).log; exit $$status

clean:
	rm -rf build
