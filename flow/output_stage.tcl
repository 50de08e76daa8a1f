# every output ends in a buf_16, as in the netlist that the driver benches simulate. the
# control edge meets its budget only with that cell, and a limit on output ports is not
# repaired by the flow, so the cell is set here and kept from resizing.
foreach bterm [[ord::get_db_block] getBTerms] {
  if {[$bterm getIoType] ne "OUTPUT"} continue
  set drivers {}
  foreach iterm [[$bterm getNet] getITerms] {
    if {[$iterm isOutputSignal]} { lappend drivers [$iterm getInst] }
  }
  if {[llength $drivers] != 1} {
    error "[$bterm getName] has [llength $drivers] drivers"
  }
  set instance [lindex $drivers 0]
  set master [[$instance getMaster] getName]
  if {![string match sg13g2_buf_* $master]} {
    error "[$bterm getName] is driven by $master, not by a port buffer"
  }
  replace_cell [$instance getName] sg13g2_buf_16
  set_dont_touch [get_cells [$instance getName]]
}
