# Symmetry of the dual-rail cells (cellsynth.symmetry): Magic extraction, each complementary
# pair's total capacitance and every coupling between the two halves.
#   make symmetry   build/symmetry/symmetry.{md,json} for the signed dual-rail suite cells;
#                   exits 1 when a pair differs past gates.pair_cap_mismatch_* or two dynamic
#                   nodes of the two halves couple past gates.cross_half_coupling_af_max
# Part of `all` (about 10 s a cell); tests/test_12_symmetry.py checks the same gates.
.PHONY: symmetry
symmetry: | venv
	$(PY) -m cellsynth.symmetry $(CELLS)

all: symmetry
