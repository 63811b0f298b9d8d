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

test:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)

check: test signoff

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

clean:
	rm -rf build
