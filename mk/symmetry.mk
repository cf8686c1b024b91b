# Symmetry of the dual-rail cells (cellsynth.symmetry): Magic extraction, each complementary
# pair's total capacitance and every coupling between the two halves.
#   make symmetry   build/symmetry/symmetry.{md,json} for the library's CELLS; exits 1 when a
#                   pair differs past gates.pair_cap_mismatch_* or two dynamic nodes of the two
#                   halves couple past gates.cross_half_coupling_af_max, unless UNMET.md lists
#                   that cell's pair (a row naming the cell, 'symmetry' and the pair in
#                   backquotes): the figure not yet met is then reported, not hidden
# Part of `all` (10 s to 2 min a cell); tests/test_12_symmetry.py checks the same gates.
.PHONY: symmetry
symmetry: | venv
	$(PY) -m cellsynth.symmetry --unmet $(CELLS)

all: symmetry
