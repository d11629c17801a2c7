# idle_hv V_int input nets

# Mark the net on each converter's V_int input don't-touch, right after synthesis, so that no resizer
# step buffers it: a V_ext cell on a V_int net reads a high as low
# Leave the converters themselves free: pdngen's global_connect skips a don't-touch instance, which
# would leave its supply pins open; DONT_USE_CELLS keeps the resizer from swapping them
set block [ord::get_db_block]
set inputs [dict create]
foreach entry $::env(VINT_INPUTS) {
  lassign [split $entry /] cell pin
  dict lappend inputs $cell $pin
}
set converters 0
set nets 0
foreach inst [$block getInsts] {
  set cell [[$inst getMaster] getName]
  if { ![dict exists $inputs $cell] } {
    continue
  }
  incr converters
  foreach pin [dict get $inputs $cell] {
    set iterm [$inst findITerm $pin]
    if { $iterm == "NULL" } {
      utl::error FLW 9101 "[$inst getName] ($cell) has no pin $pin, which VINT_INPUTS names"
    }
    set net [$iterm getNet]
    if { $net == "NULL" } {
      utl::error FLW 9102 "[$inst getName] ($cell): its V_int input $pin is not connected"
    }
    $net setDoNotTouch 1
    incr nets
  }
}
puts "V_int inputs: $nets nets of $converters converters kept as synthesis left them"
