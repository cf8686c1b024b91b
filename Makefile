# udpl-cellsynth: build and sign off the library.
#   make all    the main job: layout, views, kit DRC/LVS sign-off and every stage's own target
#   make test   the tests (they read what `make all` wrote and rebuild their own damaged copies)
PY      ?= python3
CELLS   ?= ddpl_buf_x1
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk

.PHONY: all layout lef signoff test clean
all: signoff

GEN_SRC := $(wildcard cellsynth/*.py cellsynth/tech/*)
EXTRACTED := $(foreach c,$(CELLS),build/extract/$(c)/$(c).pex.spice)
layout: $(foreach c,$(CELLS),build/gds/$(c).gds)

build/gds/%.gds: cells/%.cdl cells/%.yaml $(GEN_SRC)
	$(PY) -m cellsynth.layout $*

# regenerate the committed LEF (tests compare it with a fresh one)
lef: layout
	for c in $(CELLS); do $(PY) -m cellsynth.views.lef $$c || exit 1; done

signoff: layout
	$(PY) -m cellsynth.signoff $(CELLS)

test: all
	$(PY) -m pytest -q -n $(TEST_JOBS) --dist loadfile tests

TEST_JOBS ?= 4

clean:
	rm -rf build

# Each stage adds its own targets (mk/<stage>.mk) and makes `all` depend on them.
-include mk/*.mk
