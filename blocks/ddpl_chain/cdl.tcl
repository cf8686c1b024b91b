# Write the routed block as CDL for LVS (run by `python -m cellsynth.block lvs`).
# The flow's own cdl.tcl reads only CDL_FILE and leaves the fill cells out; here every master
# (kit stdcell CDL and the library's hand-written cells/*.cdl) is given, fillers included.
read_db $::env(UDPL_ODB)
write_cdl -include_fillers -masters $::env(UDPL_CDL_MASTERS) $::env(UDPL_CDL_OUT)
