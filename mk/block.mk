# The routed block blocks/ddpl_chain (cellsynth/block.py): ORFS flow to 6_final.gds, the kit's
# DRC (full deck, --no_density) and LVS (deep), OpenSTA at the spec's corners.  Each gate fails
# the target.  Runs in build/block/ddpl_chain/; the summary goes to build/block/ddpl_chain/base/summary.md;
# `make block-report` copies it to the committed reports/block_ddpl_chain.md.
#   make block                  four ddpl_buf_x1: needs views/lef/ddpl_buf_x1.lef,
#                               views/lib/udpl_cellsynth_{typ,slow,fast}.lib and the cell's GDS
#                               (build/gds/ddpl_buf_x1.gds, made by `layout`)
#   make block BLOCK_VARIANT=standin   the same block of kit cells only (no library views)
#   make block-gen              rewrite blocks/ddpl_chain/{constraint.sdc,sta.tcl} from the spec
#   make block-check            compare SDC, config.mk and sta.tcl with the spec
BLOCK_VARIANT ?= base

.PHONY: block block-gen block-check block-report
block: layout
	$(PY) -m cellsynth.block all --variant $(BLOCK_VARIANT)

block-gen:
	$(PY) -m cellsynth.block gen

block-check:
	$(PY) -m cellsynth.block check

# copy the last base run's summary (build/block/ddpl_chain/base/summary.md) to reports/
block-report:
	$(PY) -m cellsynth.block report

all: block
