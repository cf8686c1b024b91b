# Extraction (Magic, parasitic capacitances, cthresh 0) of our cells' GDS and of the kit's
# reference cell.  The GDS comes from `make layout` (python3 -m cellsynth.layout).
#   make extract        build/extract/<cell>/<cell>.pex.spice for every cell in $(CELLS)
#   make extract-kit    build/extract/sg13g2_buf_1/sg13g2_buf_1.pex.spice (kit GDS, copy in build/kit)
#   make postsim        post-layout ngspice at spec signoff_sim_corners vs the Verilog model
KIT_REF_CELLS ?= sg13g2_buf_1

KIT_EXTRACTED := $(foreach c,$(KIT_REF_CELLS),build/extract/$(c)/$(c).pex.spice)

.PHONY: extract extract-kit postsim $(foreach c,$(CELLS),postsim-$(c))
extract: $(EXTRACTED)
extract-kit: $(KIT_EXTRACTED)

define EXTRACT_RULE
build/extract/$(1)/$(1).pex.spice: build/gds/$(1).gds cellsynth/extract.py cells/$(1).cdl
	$$(PY) -m cellsynth.extract $(1)
endef
$(foreach c,$(CELLS),$(eval $(call EXTRACT_RULE,$(c))))

define EXTRACT_KIT_RULE
build/extract/$(1)/$(1).pex.spice: cellsynth/extract.py
	$$(PY) -m cellsynth.extract --kit $(1)
endef
$(foreach c,$(KIT_REF_CELLS),$(eval $(call EXTRACT_KIT_RULE,$(c))))

# one target per cell, so that make -j runs them side by side
postsim: $(foreach c,$(CELLS),postsim-$(c))
define POSTSIM_RULE
postsim-$(1): build/extract/$(1)/$(1).pex.spice
	$$(PY) -m cellsynth.postsim $(1)
endef
$(foreach c,$(CELLS),$(eval $(call POSTSIM_RULE,$(c))))

signoff: postsim
