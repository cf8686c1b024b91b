# Power balance (E per cycle, NED, NSD, CV) of the extracted cells, sg13g2_buf_1 as reference,
# every input driven by the kit's balance.input_driver (cellsynth/balance/run.py).
#   make balance           spec balance sweep: MF = mismatch_factor at every temps_c and MF =
#                          mf_sweep at 27 C (reference: MF 3 at every temperature), one deck per
#                          load case, 20 one-thread runs: about 3-6 min on 3 jobs (5.5 min on a
#                          shared machine); build/balance/balance.{md,json}, gated against
#                          cellsynth/balance/limits.yaml (NED, NSD and E_avg against the nominal)
#   make balance-report    the same, written to the committed reports/balance.md
#   make balance-extended  spec balance.extended (all five sections x temps incl. 150 C):
#                          build/balance/extended.{md,json}; 80 runs (68 new after `make balance`), 15 min on 3 jobs, not in CI
.PHONY: balance balance-report balance-extended
balance: $(EXTRACTED)
	$(PY) -m cellsynth.balance $(CELLS)

balance-report: $(EXTRACTED)
	$(PY) -m cellsynth.balance --report reports/balance.md --json build/balance/balance.json \
	  $(if $(wildcard build/balance/extended.json),--with-extended build/balance/extended.json) $(CELLS)

balance-extended: $(EXTRACTED)
	$(PY) -m cellsynth.balance --extended $(CELLS)

signoff: balance
