# One-page datasheets (cellsynth/views/datasheet.py): reports/datasheets/<cell>.md from committed
# inputs (views/lib, views/lef, cells/<cell>.cdl, cells/beside.yaml, reports/beside_kit.json and
# reports/datasheets/balance.json), plots (supply-current traces, CV(t)) as SVG in build/datasheets/
# from the balance bench's traces.
#   make datasheets        rewrite reports/datasheets/balance.json from build/balance/balance.json
#                          and build/balance/gates.json (the gates' full sweep), then
#                          reports/datasheets/<cell>.md, and draw the plots (a few seconds after
#                          `make balance` and `make balance-gates`)
#   make datasheets-check  (part of `all`) regenerate into build/datasheets/, compare with the
#                          committed Markdown (must be equal) and balance summary (within the
#                          balance report's tolerances; the gates at their CI point only, from
#                          `make balance-gates-ci`), draw the plots; exit 1 on a difference
.PHONY: datasheets datasheets-check
datasheets: balance balance-gates
	$(PY) -m cellsynth.views.datasheet --balance-summary
	$(PY) -m cellsynth.views.datasheet $(CELLS)

datasheets-check: balance balance-gates-ci
	$(PY) -m cellsynth.views.datasheet --check $(CELLS)

all: datasheets-check
