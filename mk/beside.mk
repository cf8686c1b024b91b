# Each DDPL cell beside its nearest kit cell (cellsynth/beside.py, pairs in cells/beside.yaml):
# both Magic-extracted by cellsynth.extract, one bench (kit sg13g2_buf_1 drivers, the same
# load, spec corner typ): area, delays, energy per operation, and both Liberties' figures.
#   make beside          build/beside/beside_kit.{md,json}, compared with the committed
#                        reports/beside_kit.json (exit 1 on a difference); 2 one-thread ngspice
#                        runs per cell, about 20 s for ddpl_buf_x1
#   make beside-report   the same run, written to the committed reports/beside_kit.{md,json}
.PHONY: beside beside-report
beside: $(EXTRACTED) | venv
	$(PY) -m cellsynth.beside $(CELLS)

beside-report: $(EXTRACTED) | venv
	$(PY) -m cellsynth.beside --write-reports $(CELLS)

all: beside
