# ORFS flow configuration of the block ddpl_chain (platform ihp-sg13g2).
# Run it through `make block` (mk/block.mk, cellsynth/block.py), which calls
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=build/block/ddpl_chain NUM_CORES=2
# FLOW_VARIANT=base (default): four ddpl_buf_x1 with the library's LEF / Liberty / GDS.
# FLOW_VARIANT=standin: the same block made of kit cells only (ddpl_chain_standin.v).
UDPL_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
UDPL_ROOT      := $(abspath $(UDPL_BLOCK_DIR)/../..)

export DESIGN_NAME     = ddpl_chain
export DESIGN_NICKNAME = ddpl_chain
export PLATFORM        = ihp-sg13g2
export SDC_FILE        = $(UDPL_BLOCK_DIR)/constraint.sdc

ifeq ($(FLOW_VARIANT),standin)
export VERILOG_FILES   = $(UDPL_BLOCK_DIR)/ddpl_chain_standin.v
else
export VERILOG_FILES   = $(UDPL_BLOCK_DIR)/ddpl_chain.v
# The library's cell, given to the flow as an additional macro of class CORE.
# The platform reads ADDITIONAL_{TYP,SLOW,FAST}_LIBS (it ignores ADDITIONAL_LIBS);
# each corner's Liberty is the one characterised at the spec's corner of that name.
export ADDITIONAL_LEFS      = $(UDPL_ROOT)/views/lef/ddpl_buf_x1.lef
export ADDITIONAL_TYP_LIBS  = $(UDPL_ROOT)/views/lib/udpl_cellsynth_typ.lib
export ADDITIONAL_SLOW_LIBS = $(UDPL_ROOT)/views/lib/udpl_cellsynth_slow.lib
export ADDITIONAL_FAST_LIBS = $(UDPL_ROOT)/views/lib/udpl_cellsynth_fast.lib
export ADDITIONAL_GDS       = $(UDPL_ROOT)/build/gds/ddpl_buf_x1.gds
# Keep the resizer and port buffering from using the cell (the platform appends its own).
export DONT_USE_CELLS      += ddpl_buf_x1
endif

# Smallest floorplan that the platform's PDN (core ring on TopMetal1/2) accepts.
export DIE_AREA  = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5

# Keep the hand-instantiated cells: no port buffers, no timing-driven placement
# (which starts with remove_buffers).  No set_dont_touch: before global_connect it leaves
# the cells' supplies unconnected.  cellsynth.block checks 6_final.v against the source.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0

# Fill cells only: the platform's decap cells break the kit's M1.b beside other cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
