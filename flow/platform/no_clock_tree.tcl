# idle-swing clock-tree stand-in

# Build no clock tree in a block without registers; with registers, stop
# The library has no flip-flop yet, and a clock tree comes with it
proc clock_tree_synthesis { args } {
  set registers [llength [all_registers]]
  if { $registers > 0 } {
    utl::error FLW 9002 "$registers registers need a clock tree, which this platform does not build yet"
  }
  puts "No register in the block: no clock tree to build"
}
