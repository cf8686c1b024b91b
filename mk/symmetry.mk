# Symmetry of the dual-rail cells (cellsynth.symmetry): Magic extraction, each complementary
# pair's total capacitance and every coupling between the two halves.
#   make symmetry   build/symmetry/symmetry.{md,json} for the signed dual-rail suite cells
# Not part of `all`: its cross-half coupling gate is not yet met (UNMET.md); the pair gate and
# the UNMET row are checked by tests/test_12_symmetry.py.
.PHONY: symmetry
symmetry: | venv
	$(PY) -m cellsynth.symmetry ddpl_buf_x1 ddpl_buf_x2
