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

.PHONY: setup run check test signoff window relation relation-corners plots clean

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
	for bench in pattern step zero thd noise loop; do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Tests, as run by CI
# ------------------------------------------------------------------------------
check: test signoff

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Operating window and width relation, recorded in doc/runs
# ------------------------------------------------------------------------------
window: setup
	mkdir -p $(RECORD)
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) window --corner $$corner | tee $(RECORD)/window_$$corner.txt; \
	    cp build/signoff/si_delay.sim.window/spec/window/$$corner/switch_map.csv $(RECORD)/switch_map_$$corner.csv || exit 1; \
	done
	signoff sim $(CONFIG) window --corner fs_hot --at temp=-40 --at vdd=1.08 | tee $(RECORD)/window_fs_cold.txt; \
	cp build/signoff/si_delay.sim.window/spec/window/fs_hot_temp_-40.0_vdd_1.08/switch_map.csv $(RECORD)/switch_map_fs_cold.csv

relation: setup
	mkdir -p $(RECORD)
	signoff sim $(CONFIG) relation --corner tt | tee $(RECORD)/relation_tt.txt; \
	cp build/signoff/si_delay.sim.relation/spec/relation/tt/relation.csv $(RECORD)/relation_tt.csv

relation-corners: setup
	mkdir -p $(RECORD)
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) relation --corner $$corner | tee $(RECORD)/relation_$$corner.txt \
	        && cp build/signoff/si_delay.sim.relation/spec/relation/$$corner/relation.csv $(RECORD)/relation_$$corner.csv \
	        || echo "relation at $$corner failed" | tee -a $(RECORD)/relation_$$corner.txt; \
	done

plots: setup
	$(PYTHON) -m sicell.plots $(RECORD) doc

clean:
	rm -rf build
