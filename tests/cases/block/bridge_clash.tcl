# Tap bridge clash case

# Read the routed block and the check
read_db $::env(BRIDGE_ODB)
source $::env(BRIDGE_CHECK)
set block [ord::get_db_block]

# Move one R0 tap so that its bridge stands BRIDGE_GAP nm beside a VSS via on its VSS edge
if { [info exists ::env(BRIDGE_GAP)] } {
  set tap ""
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] == "hv_tap" && [$inst getOrient] == "R0" } {
      set tap $inst
      break
    }
  }
  set edge [[$tap getBBox] yMin]
  set via ""
  foreach wire [[$block findNet VSS] getSWires] {
    foreach sbox [$wire getWires] {
      if { [$sbox isVia] && [$sbox yMin] <= $edge && [$sbox yMax] >= $edge } {
        set via $sbox
        break
      }
    }
  }
  foreach mpin [[[$tap getMaster] findMTerm VINT] getMPins] {
    foreach shape [$mpin getGeometry] {
      if { [$shape yMin] == 0 } {
        set bridge_x0 [$shape xMin]
      }
    }
  }
  set x [expr {[$via xMax] + $::env(BRIDGE_GAP) - $bridge_x0}]
  $tap setPlacementStatus PLACED
  $tap setLocation $x [lindex [$tap getLocation] 1]
  puts "moved [$tap getName] to x = $x, bridge $::env(BRIDGE_GAP) nm from the via's edge"
}

# Turn the tap if asked
if { [info exists ::env(BRIDGE_ORIENT)] } {
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] == "hv_tap" } {
      $inst setPlacementStatus PLACED
      $inst setOrient $::env(BRIDGE_ORIENT)
      break
    }
  }
}

puts "clashes = [bridge_clashes $block]"
