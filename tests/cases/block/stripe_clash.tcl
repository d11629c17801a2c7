# Metal4 stripe clash case

# Read the routed block and the check
read_db $::env(STRIPE_ODB)
source $::env(STRIPE_CHECK)
set block [ord::get_db_block]

# Add a VINT stripe STRIPE_GAP nm beside the first Metal4 stripe of STRIPE_NET, on its STRIPE_SIDE
# A negative gap overlaps it
if { [info exists ::env(STRIPE_NET)] } {
  set stripe ""
  foreach wire [[$block findNet $::env(STRIPE_NET)] getSWires] {
    foreach sbox [$wire getWires] {
      if { ![$sbox isVia] && [[$sbox getTechLayer] getName] == "Metal4" } {
        set stripe $sbox
        break
      }
    }
    if { $stripe != "" } {
      break
    }
  }
  set width [expr {[$stripe xMax] - [$stripe xMin]}]
  if { $::env(STRIPE_SIDE) == "right" } {
    set x [expr {[$stripe xMax] + $::env(STRIPE_GAP)}]
  } else {
    set x [expr {[$stripe xMin] - $::env(STRIPE_GAP) - $width}]
  }
  set wire [odb::dbSWire_create [$block findNet VINT] "ROUTED"]
  odb::dbSBox_create $wire [$stripe getTechLayer] $x [$stripe yMin] [expr {$x + $width}] [$stripe yMax] "STRIPE"
  puts "added a VINT stripe at x = $x, $::env(STRIPE_GAP) nm $::env(STRIPE_SIDE) of $::env(STRIPE_NET)"
}

# Keep the Metal4 stripes of one net only, if asked
if { [info exists ::env(STRIPE_ONLY)] } {
  foreach net [$block getNets] {
    if { [$net isSpecial] && [$net getName] != $::env(STRIPE_ONLY) } {
      foreach wire [$net getSWires] {
        odb::dbSWire_destroy $wire
      }
    }
  }
}

puts "clashes = [stripe_clashes $block]"
