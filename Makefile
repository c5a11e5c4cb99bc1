# Rimtile: `make` builds every view of the default design; `make test` runs the tests and the sign-off.
DESIGN  ?= designs/scdac9.py
NAME    ?= scdac9
OUT     ?= build/$(NAME)
VENV    ?= .venv
PYTHON  ?= python3
PY      := $(VENV)/bin/python
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: all views layout check-layout check-tones test pytest signoff clean
all: views

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# schematics and symbols (xschem), layouts (Magic), LEF abstracts, the slice's extracted netlist
views: $(VENV)/.done
	$(PY) -m rimtile build $(DESIGN) --out $(OUT)
	$(SIGNOFF) extract signoff/$(NAME).toml $(NAME)

# what a layout fault needs: schematics, layouts and abstracts, no extraction
layout: $(VENV)/.done
	$(PY) -m rimtile build $(DESIGN) --out $(OUT) --views schematic,layout,lef

# Rimtile's own checks of the built slice's GDS: units, dummy ring, common centroid, guard
# ring, matched routes
check-layout: $(VENV)/.done
	$(PY) -m rimtile check-layout $(OUT)/$(NAME).gds

# DAC noise tones of the DWA model for the reference paper's five cases
check-tones: $(VENV)/.done
	$(PY) -m rimtile check-tones
	$(PY) -m pytest -q tests/test_dwa_tones.py

pytest: $(VENV)/.done
	$(PY) -m pytest -q

signoff: views
	$(SIGNOFF) run signoff/$(NAME).toml

test: views
	$(PY) -m pytest -q
	$(PY) -m rimtile check-layout $(OUT)/$(NAME).gds
	$(SIGNOFF) run signoff/$(NAME).toml

clean:
	rm -rf build
