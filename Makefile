# ------------------------------------------------------------------------------
# Makefile    si_delay benches, sweeps and checks
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG  := signoff/si_delay.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

CORNERS := tt ss_cold ff_hot sf_cold fs_hot
JOBS    ?= $(shell nproc)
RECORD  := doc/runs
LAYOUT  := build/gds/si_core.gds

.PHONY: setup run check test model-test model-parameters model-linearity model-spectrum signoff layout layout-png rules window relation relation-corners noise-record wide-load crossings plots clean datasheet-plots

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Main job: the whole cell at tt
# ------------------------------------------------------------------------------
run: setup
	@status=0; \
	for bench in pattern step zero thd noise loop cascode; do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Tests, as run by CI
# ------------------------------------------------------------------------------
check: test model-test rules signoff

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------
MODEL_BUILD := build/model
MODEL_IDEAL := +a_gm_us=130 +a_c_ff=390 +a_ts_ns=1e4 +a_g_loss=0 +a_q_ped_na=0 +a_q_lin=0 +a_q_quad_per_ua=0 \
               +b_gm_us=130 +b_c_ff=390 +b_ts_ns=1e4 +b_g_loss=0 +b_q_ped_na=0 +b_q_lin=0 +b_q_quad_per_ua=0 \
               +m_gain=0 +m_off_na=0 +m_tau_rise_ns=3 +m_tau_fall_ns=3 +m_read_ns=1e4
MODEL_RUN   := vvp -n $(MODEL_BUILD)/si_delay_run.vvp +in=$(MODEL_BUILD)/levels.txt

# The run without +m_read_ns must fail, and on that plusarg rather than on a
# missing file or a compile error
model-test:
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -Wall -s si_delay_tb -o $(MODEL_BUILD)/si_delay_tb.vvp model/si_delay.sv model/si_delay_clock.sv model/si_delay_tb.sv
	iverilog -g2012 -Wall -s si_delay_run -o $(MODEL_BUILD)/si_delay_run.vvp model/si_delay.sv model/si_delay_clock.sv model/si_delay_run.sv
	vvp -n $(MODEL_BUILD)/si_delay_tb.vvp

	printf '%s\n' 4 -2.5 10 -10 0.5 > $(MODEL_BUILD)/levels.txt
	$(MODEL_RUN) $(MODEL_IDEAL) +out=$(MODEL_BUILD)/levels_out.txt | tee $(MODEL_BUILD)/levels.log
	grep -qx 'samples = 5' $(MODEL_BUILD)/levels.log
	test "$$(wc -l < $(MODEL_BUILD)/levels_out.txt)" -eq 5

	if $(MODEL_RUN) $(filter-out +m_read_ns=%,$(MODEL_IDEAL)) +out=$(MODEL_BUILD)/missing_out.txt \
	        > $(MODEL_BUILD)/missing.log 2>&1; then \
	    echo "si_delay_run ran without +m_read_ns"; exit 1; \
	fi
	grep -q 'missing +m_read_ns' $(MODEL_BUILD)/missing.log

# Long records on the model, with parameters from the model bench at tt. The
# transistor cell is run once beside each for one point of comparison.
MODEL_PARAMETERS := build/signoff/si_delay.sim.model/spec/model/tt/model_parameters.txt

model-parameters: setup model-test
	mkdir -p $(RECORD)
	signoff sim $(CONFIG) model --corner tt | tee $(RECORD)/model_tt.txt
	test -s $(MODEL_PARAMETERS)

model-linearity: model-parameters
	$(PYTHON) -m sicell.records linearity $(MODEL_PARAMETERS) | tee $(RECORD)/model_linearity_tt.txt
	signoff sim $(CONFIG) pattern --corner tt --samples 0 | tee -a $(RECORD)/model_linearity_tt.txt

model-spectrum: model-parameters
	$(PYTHON) -m sicell.records spectrum $(MODEL_PARAMETERS) $(RECORD)/noise_tt.txt | tee $(RECORD)/model_spectrum_tt.txt
	signoff sim $(CONFIG) thd --corner tt --samples 0 | tee -a $(RECORD)/model_spectrum_tt.txt

# ------------------------------------------------------------------------------
# Layout of si_core, and its picture in doc
# ------------------------------------------------------------------------------
# The kit's PCell library writes its preprocessed modules to the temporary
# folder under fixed names, so each tree gets a folder of its own, or
# layouts built side by side (as the faults check does) trip over each other.
# The LVS netlists are the schematics less their estimated wire loads, which
# are ideal capacitors and have no device in the layout.
layout: setup
	mkdir -p build/tmp build/lvs
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON) layout/si_core.py $(LAYOUT)
	for cell in si_core si_memory si_booster si_bootstrap; do grep -v '^C' ip/$$cell.sp > build/lvs/$$cell.sp; done

layout-png: layout
	$(PYTHON) layout/snapshot.py $(LAYOUT) doc/si_core_layout.png

# ------------------------------------------------------------------------------
# Layout rules measured beside the PDK deck (LU.b, wide-metal spacing)
# ------------------------------------------------------------------------------
rules: setup layout
	$(PYTHON) -m sicell.rules $(LAYOUT)

# ------------------------------------------------------------------------------
# Operating window and width relation, recorded in doc/runs
# ------------------------------------------------------------------------------
window: setup
	mkdir -p $(RECORD)
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) window --corner $$corner --samples 0 > $(RECORD)/window_$$corner.txt; \
	    cp build/signoff/si_delay.sim.window/spec/window/$$corner/switch_map.csv $(RECORD)/switch_map_$$corner.csv || exit 1; \
	done

relation: setup
	mkdir -p $(RECORD)
	signoff sim $(CONFIG) relation --corner tt | tee $(RECORD)/relation_tt.txt; \
	cp build/signoff/si_delay.sim.relation/spec/relation/tt/relation.csv $(RECORD)/relation_tt.csv

relation-corners: setup
	mkdir -p $(RECORD)
	for corner in $(CORNERS); do \
	    rm -f $(RECORD)/relation_$$corner.csv; \
	    signoff sim $(CONFIG) relation --corner $$corner | tee $(RECORD)/relation_$$corner.txt \
	        && cp build/signoff/si_delay.sim.relation/spec/relation/$$corner/relation.csv $(RECORD)/relation_$$corner.csv \
	        || echo "relation at $$corner failed" | tee -a $(RECORD)/relation_$$corner.txt; \
	done

# The noise estimate at tt, on the design and on a copy without the hold
# capacitor, whose figure must move with it
noise-record: setup
	mkdir -p $(RECORD)
	-signoff sim $(CONFIG) noise --corner tt > $(RECORD)/noise_tt.txt
	rm -rf build/no_hold_capacitor && mkdir -p build/no_hold_capacitor
	git ls-files --cached --others --exclude-standard | grep -v '^doc/' | tar cf - -T - | tar xf - -C build/no_hold_capacitor
	cd build/no_hold_capacitor && patch -p1 < tests/faults/no_hold_capacitor.patch
	-cd build/no_hold_capacitor && signoff sim $(CONFIG) noise --corner tt > $(CURDIR)/$(RECORD)/noise_no_hold_capacitor_tt.txt
	grep -q "noise_na=" $(RECORD)/noise_tt.txt
	grep -q "noise_na=" $(RECORD)/noise_no_hold_capacitor_tt.txt

# Zero input with the load's gate switch at twice its width: the samples
# must not see the load's switch charge, so the pedestal hardly moves
wide-load: setup
	mkdir -p $(RECORD)
	signoff sim $(CONFIG) zero --corner tt --samples 0 > $(RECORD)/wide_load_tt.txt
	signoff sim $(CONFIG) zero --corner tt --samples 0 --at load_scale=2 >> $(RECORD)/wide_load_tt.txt

# Each block's shortest bench once at the crossings of the ranges. A
# missed row is recorded, not fatal, and a bench that cannot run is.
CROSSINGS := ss_cold_high ff_hot_low ff_cold_high ss_bcs_cold ff_wcs_hot
crossings: setup
	mkdir -p $(RECORD)
	for corner in $(CROSSINGS); do \
	    : > $(RECORD)/crossings_$$corner.txt; \
	    for bench in bias clockgen mirror window zero; do \
	        signoff sim bench/crossings.toml $$bench --corner $$corner --samples 0 >> $(RECORD)/crossings_$$corner.txt 2>&1; \
	        grep -q "^$$bench $$corner" $(RECORD)/crossings_$$corner.txt || { echo "$$bench did not run at $$corner"; exit 1; }; \
	    done; \
	done

plots: setup
	$(PYTHON) -m sicell.plots $(RECORD) doc

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
STEP_RUN := build/signoff/si_delay.sim.step/spec/step/tt
THD_RUN  := build/signoff/si_delay.sim.thd/spec/thd/tt

datasheet-plots: setup
	signoff sim $(CONFIG) step --corner tt --samples 0
	$(PYTHON) -m sicell.plots step $(STEP_RUN) doc/step_response.png
	signoff sim $(CONFIG) thd --corner tt --samples 0
	$(PYTHON) -m sicell.plots spectrum $(THD_RUN) doc/output_spectrum.png
