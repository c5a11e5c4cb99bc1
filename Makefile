# Rimtile: `make` builds every view of the default design; `make test` runs the tests and the sign-off.
DESIGN  ?= designs/scdac9.py
VENV    ?= .venv
PYTHON  ?= python3
PY      := $(VENV)/bin/python
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

# The cells and the build folder take the description's name, read before anything is built;
# a NAME that differs from it would mix two designs' views in one folder. The name is the last
# word the command prints, so that a design file's own output cannot become part of it.
ifneq ($(or $(filter-out clean,$(MAKECMDGOALS)),$(if $(MAKECMDGOALS),,all)),)
DESIGN_NAME := $(lastword $(shell PYTHONPATH=. $(PYTHON) -m rimtile name $(DESIGN) 2>/dev/null))
ifneq ($(.SHELLSTATUS),0)
$(error $(shell PYTHONPATH=. $(PYTHON) -m rimtile name $(DESIGN) 2>&1 >/dev/null))
endif
ifeq ($(origin NAME),command line)
ifneq ($(NAME),$(DESIGN_NAME))
$(error NAME=$(NAME) is not the name of $(DESIGN), which is $(DESIGN_NAME); leave NAME out)
endif
endif
NAME    := $(DESIGN_NAME)
KIND    := $(lastword $(shell PYTHONPATH=. $(PYTHON) -m rimtile kind $(DESIGN) 2>/dev/null))
ifneq ($(.SHELLSTATUS),0)
$(error $(shell PYTHONPATH=. $(PYTHON) -m rimtile kind $(DESIGN) 2>&1 >/dev/null))
endif
ifneq ($(filter test,$(MAKECMDGOALS)),)
ifneq ($(KIND),dac)
$(error make test runs the project with a DAC slice as DESIGN; for the converter alone, make test-sc2to1)
endif
endif
# a project configuration runs its benches on its own design file, never on another one
ifneq ($(wildcard signoff/$(NAME).toml),)
ifneq ($(abspath $(DESIGN)),$(abspath designs/$(NAME).py))
$(error $(DESIGN) is named $(NAME), the name of the project's design designs/$(NAME).py; give it a name of its own)
endif
endif
endif
OUT     ?= build/$(NAME)

# A design the project has no configuration for gets one written beside its views, with its own
# limits (rimtile/variant.py).
ifneq ($(wildcard signoff/$(NAME).toml),)
CONFIG  := signoff/$(NAME).toml
else
CONFIG  := $(OUT)/$(NAME).toml
endif
LIMITS  := $(if $(wildcard signoff/$(NAME).limits.toml),signoff/$(NAME).limits.toml,$(OUT)/$(NAME).limits.toml)

.PHONY: all views layout cace datasheet crossings check-layout check-tones inl-compare test test-sc2to1 pytest signoff clean

# every view and the datasheet without CACE's run, which takes minutes (make datasheet); a
# converter has no datasheet yet
all: views
ifeq ($(KIND),dac)
	$(PY) -m rimtile datasheet $(DESIGN) --limits $(LIMITS) --config $(CONFIG)
endif

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# schematics and symbols (xschem), layouts (Magic), LEF abstracts, the extracted netlist, a
# picture of the layout, and for a DAC slice the Verilog-A model with its weights and its OSDI
views: $(VENV)/.done
	$(PY) -m rimtile build $(DESIGN) --out $(OUT)
ifeq ($(CONFIG),$(OUT)/$(NAME).toml)
	$(PY) -m rimtile variant-config $(DESIGN) --out $(OUT)
endif
	$(SIGNOFF) extract $(CONFIG) $(NAME)
	$(PY) -m rimtile picture $(OUT)/$(NAME).gds --out $(OUT)/$(NAME).png
ifeq ($(KIND),dac)
	$(PY) -m rimtile veriloga $(DESIGN) --netlist build/extracted/$(NAME).spice --out $(OUT)
endif

# what a layout fault needs: schematics, layouts and abstracts, no extraction
layout: $(VENV)/.done
	$(PY) -m rimtile build $(DESIGN) --out $(OUT) --views schematic,layout,lef

# CACE's datasheet of the extracted slice: rimtile writes its description, templates and scripts,
# and CACE runs the project's decks at every corner and sample (the argument narrows them).
# --nofail lets a failed row still reach CACE's documentation; the datasheet step below fails on
# a parameter that did not run.
# CACE 2.13 swaps the process-wide sys.stdout into its logger while a parameter's post script
# runs, so another parameter's thread that logs at that moment recurses through the logger and
# hangs (seen once in six runs, with the weights script's loop running). One parameter at a
# time avoids it, and the time-out turns any other hang into a failure.
JOBS      ?= 2
CACE_MINUTES ?= 40
define run_cace
	$(PY) -m rimtile cace $(DESIGN) --limits $(LIMITS) --config $(CONFIG) --views $(OUT) --out $(OUT)/cace $(1)
	cd $(OUT)/cace && timeout $(CACE_MINUTES)m $(abspath $(VENV))/bin/cace $(NAME).yaml -s pex -j $(JOBS) \
		--parallel-parameters 1 --nofail --no-progress-bar --max-runs 1
endef

# make test gives CACE the typical corner and the first sample only, since the sign-off run has
# just simulated every one of them with the same decks
CACE_TEST ?= --corners tt --samples 1

cace: views
	$(call run_cace)

# The inl bench composes every code from one-hot cycles; inl_full simulates every code at every
# pointer. This holds the last sign-off run's inl runs to inl_full's at the runs named here.
INL_FULL     := build/inl_full/$(NAME)
INL_COMPARED := tt,ss_hot,tt_sample_1,tt_sample_2,tt_sample_3
inl-compare: $(VENV)/.done
	@test -f signoff/$(NAME)_study.toml || { echo "inl-compare: no signoff/$(NAME)_study.toml with the inl_full bench"; exit 1; }
	$(SIGNOFF) sim signoff/$(NAME)_study.toml inl_full -j $(JOBS) --out $(INL_FULL)
	$(PY) -m rimtile inl-compare $(DESIGN) --limits $(LIMITS) --cut build/signoff/$(NAME)/spec/inl \
		--full $(INL_FULL)/spec/inl_full --where $(INL_COMPARED)

# the datasheet with CACE's figures beside those of the last sign-off run in build/signoff
# (make test writes it again after its own run)
datasheet: cace
	$(PY) -m rimtile datasheet $(DESIGN) --limits $(LIMITS) --config $(CONFIG) --cace $(OUT)/cace

# Rimtile's own checks of the built slice's GDS: units, dummy ring, common centroid, guard
# ring, matched routes
check-layout: $(VENV)/.done
	$(PY) -m rimtile check-layout $(OUT)/$(NAME).gds --design $(DESIGN)

# DAC noise tones of the DWA model for the reference paper's five cases
check-tones: $(VENV)/.done
	$(PY) -m rimtile check-tones
	$(PY) -m pytest -q tests/test_dwa_tones.py

# every bench once at the four crossings of the specification's ranges (not in CI)
CROSSINGS ?= ss_cold,ff_hot_low,ss_fast_passives,ff_slow_passives
crossings: views
	$(SIGNOFF) sim signoff/$(NAME)_cross.toml weights settle power inl loop cm --corner $(CROSSINGS) \
		--samples 0 -j $(JOBS) --out build/crossings
	$(PY) benches/crossings_table.py build/crossings/spec/values.csv

pytest: $(VENV)/.done
	$(PY) -m pytest -q

signoff: views
	$(SIGNOFF) run $(CONFIG)

test: views
	$(PY) -m pytest -q
	$(PY) -m rimtile check-layout $(OUT)/$(NAME).gds --design $(DESIGN)
	$(SIGNOFF) run $(CONFIG)
ifeq ($(CONFIG),signoff/$(NAME).toml)
	$(MAKE) --no-print-directory inl-compare
endif
	$(call run_cace,$(CACE_TEST))
	$(PY) -m rimtile cace-compare $(DESIGN) --limits $(LIMITS) --config $(CONFIG) --out $(OUT)/cace
	$(PY) -m rimtile datasheet $(DESIGN) --limits $(LIMITS) --config $(CONFIG) --cace $(OUT)/cace
	$(MAKE) --no-print-directory test-sc2to1

# the converter after the slice: its views, its layout check and its sign-off
test-sc2to1: $(VENV)/.done
	$(MAKE) --no-print-directory views DESIGN=designs/sc2to1.py NAME=sc2to1 OUT=build/sc2to1
	$(PY) -m rimtile check-layout build/sc2to1/sc2to1.gds --design designs/sc2to1.py
	$(SIGNOFF) run signoff/sc2to1.toml

clean:
	rm -rf build
