# udpl-cellsynth: build and sign off the library.
#   make all    the main job: layout, views, kit DRC/LVS sign-off and every stage's own target
#   make test   the tests (they read what `make all` wrote and rebuild their own damaged copies)
# Both work on their own in a fresh shell: the first target that needs Python makes the
# project's venv (.venv, from requirements.txt) and every recipe runs that interpreter.
VENV    := .venv
PY      ?= $(CURDIR)/$(VENV)/bin/python
CELLS   ?= ddpl_buf_x1 ddpl_buf_x2 ddpl_and2_x1 ddpl_xor2_x1
# the two-input gates among CELLS: balance.mk runs their own sweep (both other rail orders), the
# buffers the spec sweep beside the kit's sg13g2_buf_1
GATES   ?= ddpl_and2_x1 ddpl_xor2_x1
BUFS    := $(filter-out $(GATES),$(CELLS))
# Stages run side by side, three at a time (each runs at most 3 one-thread ngspice, Magic or
# KLayout jobs of its own); a stage's output is printed whole when it ends.  Stages that share
# files are ordered by their prerequisites (e.g. balance-gates-ci after balance).
MAKEFLAGS += --jobs=3 --output-sync=target
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all layout lef signoff suite test clean venv
all: signoff suite

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

GEN_SRC := $(wildcard cellsynth/*.py cellsynth/tech/*)
EXTRACTED := $(foreach c,$(CELLS),build/extract/$(c)/$(c).pex.spice)
layout: $(foreach c,$(CELLS),build/gds/$(c).gds)

build/gds/%.gds: cells/%.cdl $(GEN_SRC) | venv
	$(PY) -m cellsynth.layout $*

# regenerate the committed LEF (tests compare it with a fresh one)
lef: layout
	for c in $(CELLS); do $(PY) -m cellsynth.views.lef $$c || exit 1; done

signoff: layout
	$(PY) -m cellsynth.signoff $(CELLS)

# the engine's suite (cells/suite.yaml): every signed CDL laid out, kit DRC and LVS
suite: | venv
	$(PY) -m cellsynth.signoff --suite

test: all
	$(PY) -m pytest -q -n $(TEST_JOBS) --dist loadfile tests

TEST_JOBS ?= 4

clean:
	rm -rf build

# Each stage adds its own targets (mk/<stage>.mk) and makes `all` depend on them.
-include mk/*.mk
