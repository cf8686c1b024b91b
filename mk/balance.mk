# Power balance (E per cycle, NED, NSD, CV) of the extracted cells, sg13g2_buf_1 as reference.
#   make balance           spec balance sweep (section, temps_c): build/balance/balance.{md,json},
#                          gated against cellsynth/balance/limits.yaml
#   make balance-report    the same, written to the committed reports/balance_ddpl_buf_x1.md
#   make balance-extended  spec balance.extended (all five sections x temps incl. 150 C):
#                          build/balance/extended.{md,json}; about 4-5 min on 3 cores, not in CI
.PHONY: balance balance-report balance-extended
balance: $(EXTRACTED)
	$(PY) -m cellsynth.balance $(CELLS)

balance-report: $(EXTRACTED)
	$(PY) -m cellsynth.balance --report reports/balance_ddpl_buf_x1.md --json build/balance/balance.json \
	  $(if $(wildcard build/balance/extended.json),--with-extended build/balance/extended.json) $(CELLS)

balance-extended: $(EXTRACTED)
	$(PY) -m cellsynth.balance --extended $(CELLS)

signoff: balance
