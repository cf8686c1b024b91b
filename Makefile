# udpl-cellsynth: build and sign off the library.  `make all` is the main job, `make test` the tests.
PY      ?= python3
CELLS   ?= ddpl_buf_x1
export PYTHONPATH := $(CURDIR)

.PHONY: all layout signoff test clean
all: layout signoff

layout:
	$(PY) -m cellsynth.layout $(CELLS)

test:
	$(PY) -m pytest -q tests

clean:
	rm -rf build

# Each stage adds its own targets (mk/<stage>.mk) and appends to `signoff`.
-include mk/*.mk
