# Blocks of this library are timed by a virtual clock, and the library has no
# clock buffer, which clock_tree_synthesis asks for even with no clock net.
foreach clock [all_clocks] {
  if { [llength [get_property $clock sources]] > 0 } {
    error "clock [get_name $clock] has a source pin, and the library has no clock buffer"
  }
}
rename clock_tree_synthesis ""
proc clock_tree_synthesis { args } {
  puts "Virtual clocks only: clock_tree_synthesis skipped"
}
