# idle_hv VINT grid

# Draw VINT after pdngen: it removes a stripe that it can't connect, and it can't see the cells' Metal2 straps
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$tech getDbUnitsPerMicron]
set core [$block getCoreArea]
set metal2 [$tech findLayer Metal2]
set metal4 [$tech findLayer Metal4]
set via2 [$tech findVia Via2_s]
set via3 [$tech findVia Via3_s]
set vint [$block findNet VINT]
$vint setSpecial
$vint setSigType POWER
set vint_wire [odb::dbSWire_create $vint "ROUTED"]

# Run one VINT stripe on Metal4 beside each VSS and VDD pair, at the pair's spacing
# pdngen centres the pair's first stripe on the offset, so VINT's left edge lies two widths and two spacings on
set width [expr {round($::env(STRIPE_WIDTH) * $dbu)}]
set spacing [expr {round($::env(STRIPE_SPACING) * $dbu)}]
set pitch [expr {round($::env(STRIPE_PITCH) * $dbu)}]
set offset [expr {round($::env(STRIPE_OFFSET) * $dbu) - $width / 2 + 2 * ($width + $spacing)}]
set stripes {}
for {set x [expr {[$core xMin] + $offset}]} {$x + $width <= [$core xMax]} {incr x $pitch} {
  odb::dbSBox_create $vint_wire $metal4 $x [$core yMin] [expr {$x + $width}] [$core yMax] "STRIPE"
  lappend stripes [expr {$x + $width / 2}]
}

# Follow each row's strap, 0.84 um from its VSS edge, with a Metal2 rail of the same width
# Fillers come after routing, so without this rail the router would cross the gaps between the cells' straps
set strap_offset [expr {round(0.84 * $dbu)}]
set strap_half [expr {round(0.20 * $dbu)}]
foreach row [$block getRows] {
  set box [$row getBBox]
  if { [$row getOrient] == "R0" } {
    set y [expr {[$box yMin] + $strap_offset}]
  } else {
    set y [expr {[$box yMax] - $strap_offset}]
  }
  odb::dbSBox_create $vint_wire $metal2 [$box xMin] [expr {$y - $strap_half}] [$box xMax] [expr {$y + $strap_half}] "FOLLOWPIN"

  # Stack Via2 and Via3 where a stripe crosses the rail
  set stacks 0
  foreach x $stripes {
    if { $x > [$box xMin] && $x < [$box xMax] } {
      odb::dbSBox_create $vint_wire $via2 $x $y "STRIPE"
      odb::dbSBox_create $vint_wire $via3 $x $y "STRIPE"
      incr stacks
    }
  }
  if { $stacks == 0 } {
    utl::error PDN 9001 "no VINT stripe crosses row [$row getName]"
  }
}

# Make the VINT stripes the block's VINT pin
set term [odb::dbBTerm_create $vint VINT]
$term setSigType POWER
$term setIoType INOUT
set pin [odb::dbBPin_create $term]
$pin setPlacementStatus FIRM
foreach x $stripes {
  odb::dbBox_create $pin $metal4 [expr {$x - $width / 2}] [$core yMin] [expr {$x + $width / 2}] [$core yMax]
}
puts "VINT: [llength $stripes] stripes on Metal4, each stacked down to the Metal2 rails of [llength [$block getRows]] rows"

# Stop where stripes of two supplies overlap or come closer than Metal4 spacing
source [file join [file dirname [info script]] stripes.tcl]
if { [stripe_clashes $block] > 0 } {
  utl::error PDN 9007 "Metal4 stripes of two supplies too close; set STRIPE_WIDTH, STRIPE_SPACING, STRIPE_PITCH and STRIPE_OFFSET, never the stripes one by one"
}

# Stop where a VSS via stack lands on a tap's VINT bridge
source [file join [file dirname [info script]] bridges.tcl]
if { [bridge_clashes $block] > 0 } {
  utl::error PDN 9005 "VSS vias on the taps' VINT bridges; move the VSS stripes off the tap columns"
}
