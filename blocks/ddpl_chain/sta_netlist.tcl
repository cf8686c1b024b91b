# The netlist that sign-off STA reads (run by `python -m cellsynth.block sta`): every cell of the
# routed design that has a signal pin, antenna diodes included (the flow's 6_final.v leaves them
# out, while its 6_final.spef connects them), fill and decap cells left out.
read_db $::env(UDPL_ODB)
set remove {}
foreach lib [[ord::get_db] getLibs] {
  foreach m [$lib getMasters] {
    set signal 0
    foreach mt [$m getMTerms] {
      if {[$mt getSigType] eq "SIGNAL" || [$mt getSigType] eq "CLOCK"} { incr signal }
    }
    if {!$signal} { lappend remove [$m getName] }
  }
}
write_verilog -remove_cells $remove $::env(UDPL_STA_NETLIST)
