# hv_tap bridge clearance

# Count the VSS vias that come within Metal2 spacing of an hv_tap's VINT bridge, and print each one
# The bridge runs on Metal2 from the tap's VINT strap to its VSS edge, so a VSS via stack on a tap
# column would short VINT to VSS or break M2.b
proc bridge_clashes {block} {
  set tech [[$block getDataBase] getTech]
  set metal2 [$tech findLayer Metal2]
  set space [$metal2 getSpacing]
  set dbu [$tech getDbUnitsPerMicron]

  # Find the bridge in the tap's VINT pin: the Metal2 shape that reaches the cell's VSS edge
  set master [[$block getDataBase] findMaster hv_tap]
  if { $master == "NULL" } {
    utl::error PDN 9002 "no hv_tap master, so no bridge to keep VSS vias off"
  }
  set bridges {}
  foreach mpin [[$master findMTerm VINT] getMPins] {
    foreach shape [$mpin getGeometry] {
      if { [[$shape getTechLayer] getName] == "Metal2" && [$shape yMin] == 0 } {
        lappend bridges [list [$shape xMin] [$shape xMax] [$shape yMax]]
      }
    }
  }
  if { [llength $bridges] != 1 } {
    utl::error PDN 9003 "hv_tap has [llength $bridges] VINT bridges to its VSS edge, expected one"
  }
  lassign [lindex $bridges 0] bridge_x0 bridge_x1 bridge_top

  # Gather the VSS vias
  set vias {}
  foreach wire [[$block findNet VSS] getSWires] {
    foreach sbox [$wire getWires] {
      if { [$sbox isVia] } {
        lappend vias $sbox
      }
    }
  }

  # Place each tap's bridge in the block and test every via's outline against it
  set clashes 0
  set taps 0
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] != "hv_tap" } {
      continue
    }
    incr taps
    set box [$inst getBBox]
    set x0 [expr {[$box xMin] + $bridge_x0}]
    set x1 [expr {[$box xMin] + $bridge_x1}]
    switch [$inst getOrient] {
      R0 { set y0 [$box yMin]; set y1 [expr {[$box yMin] + $bridge_top}] }
      MX { set y0 [expr {[$box yMax] - $bridge_top}]; set y1 [$box yMax] }
      default { utl::error PDN 9004 "[$inst getName]: orientation [$inst getOrient]; taps stand R0 or MX" }
    }
    foreach via $vias {
      if { [$via xMax] + $space > $x0 && [$via xMin] - $space < $x1
           && [$via yMax] + $space > $y0 && [$via yMin] - $space < $y1 } {
        puts "VSS via at ([expr {[$via xMin] / double($dbu)}], [expr {[$via yMin] / double($dbu)}]) within\
              [expr {$space / double($dbu)}] um of the bridge of [$inst getName]"
        incr clashes
      }
    }
  }
  if { $taps == 0 } {
    utl::error PDN 9006 "no hv_tap in the block, so no bridge was checked"
  }
  puts "VINT bridges: $taps taps against [llength $vias] VSS vias, $clashes within Metal2 spacing"
  return $clashes
}
