# Power balance (E per cycle, NED, NSD, CV) of the extracted cells, sg13g2_buf_1 as reference,
# every input driven by the kit's balance.input_driver (cellsynth/balance/run.py).
#   make balance           spec balance sweep of the buffers (the Makefile's BUFS): MF = mismatch_factor at every temps_c and MF =
#                          mf_sweep at 27 C (reference: MF 3 at every temperature), one deck per
#                          load case, 20 one-thread runs: about 3-6 min on 3 jobs (5.5 min on a
#                          shared machine); build/balance/balance.{md,json}, gated against
#                          cellsynth/balance/limits.yaml (NED, NSD and E_avg against the nominal)
#   make balance-report    the same, written to the committed reports/balance.md
#   make balance-extended  spec balance.extended (all five sections x temps incl. 150 C):
#                          build/balance/extended.{md,json}; 80 runs (68 new after `make balance`), 15 min on 3 jobs, not in CI
#   make balance-gates     the two-input gates (ddpl_and2_x1, ddpl_xor2_x1) beside ddpl_buf_x1: the
#                          spec sweep of each, and for the gates both other rail orders between
#                          their input pairs at 27 C MF 3; reports/balance_gates.md (side by
#                          side) and build/balance/gates.{md,json}; gated like `make balance`
#   make balance-gates-ci  the gates at 27 C MF 3 only (the point tests/test_11b_gates_balance.py
#                          gates, whose fixture then reuses these runs): 4 one-thread runs of
#                          5-7.5 min (37 cycles at 3 ps), besides the reference's runs of
#                          `make balance`; part of `make all` (about 18 min on a loaded 8-core
#                          machine with both gates laid out first, 10 min of it the 4 runs)
GATES_EXTRACTED := $(foreach c,$(GATES),build/extract/$(c)/$(c).pex.spice)
BUFS_EXTRACTED  := $(foreach c,$(BUFS),build/extract/$(c)/$(c).pex.spice)
.PHONY: balance balance-report balance-extended balance-gates balance-gates-ci
balance: $(BUFS_EXTRACTED)
	$(PY) -m cellsynth.balance $(BUFS)

balance-report: $(BUFS_EXTRACTED)
	$(PY) -m cellsynth.balance --report reports/balance.md --json build/balance/balance.json \
	  $(if $(wildcard build/balance/extended.json),--with-extended build/balance/extended.json) $(BUFS)

balance-gates: $(BUFS_EXTRACTED) $(GATES_EXTRACTED) balance
	$(PY) -m cellsynth.balance --orders --side-by-side reports/balance_gates.md \
	  --report build/balance/gates.md --json build/balance/gates.json ddpl_buf_x1 $(GATES)

# after `balance`: both run the reference (sg13g2_buf_1) at the same points in the same run
# folders, which the second reuses (never two writers of one folder under make -j)
balance-gates-ci: $(GATES_EXTRACTED) balance
	$(PY) -m cellsynth.balance --ci-point --report build/balance/gates_ci.md \
	  --json build/balance/gates_ci.json $(GATES)

balance-extended: $(BUFS_EXTRACTED)
	$(PY) -m cellsynth.balance --extended $(BUFS)

signoff: balance
all: balance-gates-ci
