# Characterisation (cellsynth.char) and the views made from it.
#   make liberty   characterise the extracted netlists (build/extract/<cell>/<cell>.pex.spice,
#                  made by extract.mk's rule) at every spec corner and write
#                  views/lib/udpl_cellsynth_{typ,slow,fast}.lib   (7x7 tables; about 3 min, 3 ngspice)
#   make verilog   write views/verilog/udpl_cellsynth.v from views/lib/udpl_cellsynth_typ.lib
#   make views-char   both, in that order
# They rewrite committed views: run them after a change of layout or extraction and commit the
# result.  The tests (test_08, test_09) regenerate into build/ and compare with the committed
# files; they never write views/.  Not part of `all` for that reason.
CHAR_JOBS     ?= 3
CHAR_NETLISTS := $(foreach c,$(CELLS),build/extract/$(c)/$(c).pex.spice)

.PHONY: liberty verilog views-char
liberty: $(CHAR_NETLISTS)
	$(PY) -m cellsynth.char --jobs $(CHAR_JOBS) $(CELLS)

verilog:
	$(PY) -m cellsynth.views.verilog

views-char: liberty
	$(MAKE) verilog
