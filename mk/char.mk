# Characterisation (cellsynth.char) and the views made from it.
#   make liberty        characterise the extracted netlists (build/extract/<cell>/<cell>.pex.spice,
#                       made by extract.mk's rule) of $(CHAR_CELLS) at every spec corner and write
#                       views/lib/udpl_cellsynth_{typ,slow,fast}.lib (7x7 tables; 3 ngspice at a
#                       time; CPU: about 5 min per buffer and corner, 20-30 min per gate and corner:
#                       all four cells 78 min on 2 jobs)
#   make verilog        write views/verilog/udpl_cellsynth.v from views/lib/udpl_cellsynth_typ.lib
#   make views-char     both, in that order: the one command after a change of a cell's layout,
#                       schematic or extraction (then commit views/lib and views/verilog).  A cell
#                       that cannot be characterised at a corner is left out of that corner's file
#                       and named in its header; the command then exits 1 (UNMET.md says why)
#   make liberty-check  regenerate every cell whole into build/ and compare it with views/lib
#                       (tests/test_08_liberty.py with UDPL_CHAR_FULL=1; as long as `make liberty`)
#   make constraints    the input rails' setup/hold constraint arcs of $(CHAR_CELLS) at every
#                       spec corner (python3 -m cellsynth.char --constraints; 4x4 on the kit's
#                       CONSTRAINT_4x4 axes, 160 ngspice runs per cell and corner): stored as
#                       build/runs/char/<cell>/extracted/<corner>/constraints.json, the
#                       delay/power results untouched (ngspice: 5-9 min per buffer and corner,
#                       13-29 min per gate and corner; all four cells at three corners 58 min
#                       on 3 jobs)
#   make liberty-rewrite  views/lib from the stored results (results.json) with the stored
#                       constraints (constraints.json), each from the netlist now, then the
#                       Verilog: no simulation (after `make liberty` and `make constraints`)
# They rewrite committed views: run them after a change of layout or extraction and commit the
# result.  The tests (test_08, test_09) regenerate into build/ and compare with the committed
# files (the buffers whole, the gates at a few table points); they never write views/.
CHAR_JOBS     ?= 3
CHAR_CELLS    ?= $(CELLS)
CHAR_NETLISTS := $(foreach c,$(CHAR_CELLS),build/extract/$(c)/$(c).pex.spice)

.PHONY: liberty verilog views-char liberty-check constraints liberty-rewrite
liberty: $(CHAR_NETLISTS)
	$(PY) -m cellsynth.char --jobs $(CHAR_JOBS) $(CHAR_CELLS)

verilog:
	$(PY) -m cellsynth.views.verilog

# the Verilog view is written even when `liberty` names a cell it could not characterise at a
# corner (it exits 1: UNMET.md); views-char then exits 1 too
views-char: $(CHAR_NETLISTS)
	$(PY) -m cellsynth.char --jobs $(CHAR_JOBS) $(CHAR_CELLS); s=$$?; \
	  $(PY) -m cellsynth.views.verilog && exit $$s

constraints: $(CHAR_NETLISTS)
	$(PY) -m cellsynth.char --constraints --jobs $(CHAR_JOBS) $(CHAR_CELLS)

liberty-rewrite: $(CHAR_NETLISTS)
	$(PY) -m cellsynth.char --rewrite $(CHAR_CELLS); s=$$?; \
	  $(PY) -m cellsynth.views.verilog && exit $$s

liberty-check: $(CHAR_NETLISTS)
	UDPL_CHAR_FULL=1 $(PY) -m pytest -q tests/test_08_liberty.py -k test_regenerated_liberty_matches_committed

# the extracted netlists are inputs of the tests (test_07, test_08, test_09); the post-layout
# simulation of every cell against the Verilog model is extract.mk's `postsim` (in `signoff`)
all: $(CHAR_NETLISTS)
