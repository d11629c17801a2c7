# Metal4 supply stripe clearance

# Count the pairs of Metal4 supply shapes on different nets that overlap or stand closer than the
# technology LEF's spacing for their width and run length, and print each pair with its place
proc stripe_clashes {block} {
  set tech [[$block getDataBase] getTech]
  set metal4 [$tech findLayer Metal4]
  set dbu [$tech getDbUnitsPerMicron]

  # Gather every Metal4 wire of the special nets
  set shapes {}
  foreach net [$block getNets] {
    if { ![$net isSpecial] } {
      continue
    }
    foreach wire [$net getSWires] {
      foreach sbox [$wire getWires] {
        if { ![$sbox isVia] && [$sbox getTechLayer] == $metal4 } {
          lappend shapes [list [$net getName] [$sbox xMin] [$sbox yMin] [$sbox xMax] [$sbox yMax]]
        }
      }
    }
  }
  set nets [lsort -unique [lmap shape $shapes {lindex $shape 0}]]
  if { [llength $nets] < 2 } {
    utl::error PDN 9008 "Metal4 stripes of [llength $nets] supply nets, expected VDD, VSS and VINT"
  }

  # Test each pair on different nets
  set clashes 0
  set count [llength $shapes]
  for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $shapes $i] net_a ax0 ay0 ax1 ay1
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
      lassign [lindex $shapes $j] net_b bx0 by0 bx1 by1
      if { $net_a == $net_b } {
        continue
      }
      set gap_x [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
      set gap_y [expr {max($by0 - $ay1, $ay0 - $by1)}]
      set width [expr {max(min($ax1 - $ax0, $ay1 - $ay0), min($bx1 - $bx0, $by1 - $by0))}]

      # Take the side gap where the shapes run beside each other, else the corner distance
      if { $gap_x < 0 && $gap_y < 0 } {
        set gap -1
        set space 0
      } elseif { $gap_y < 0 } {
        set gap $gap_x
        set space [$metal4 getSpacing $width [expr {-$gap_y}]]
      } elseif { $gap_x < 0 } {
        set gap $gap_y
        set space [$metal4 getSpacing $width [expr {-$gap_x}]]
      } else {
        set gap [expr {hypot($gap_x, $gap_y)}]
        set space [$metal4 getSpacing $width 0]
      }
      if { $gap < $space } {
        set place [format "(%.3f, %.3f) and (%.3f, %.3f)" [expr {$ax0 / double($dbu)}] [expr {$ay0 / double($dbu)}] \
                     [expr {$bx0 / double($dbu)}] [expr {$by0 / double($dbu)}]]
        if { $gap < 0 } {
          puts "$net_a and $net_b Metal4 stripes overlap at $place"
        } else {
          puts [format "%s and %s Metal4 stripes %.3f um apart at %s, under the spacing of %.3f um" \
                  $net_a $net_b [expr {$gap / double($dbu)}] $place [expr {$space / double($dbu)}]]
        }
        incr clashes
      }
    }
  }
  puts "Metal4 stripes: $count of [llength $nets] nets, $clashes pairs too close"
  return $clashes
}
