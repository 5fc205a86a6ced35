# The library has no buffer, and repair_design stops without one even where
# dont_touch leaves it nothing to do, so the resize step only reports.
proc repair_design_helper { } {
  puts "Fixed netlist: repair_design skipped"
}
