# Read a cell LEF into OpenROAD
# Take PDK_ROOT, IDLE_SITE_LEF, IDLE_CELL_LEF and IDLE_CELL from the environment
# Print MASTER, one MTERM per pin (name, direction, use, shape, port shapes) and the OBS count
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $::env(IDLE_SITE_LEF)
read_lef $::env(IDLE_CELL_LEF)
set db [ord::get_db]
set m [$db findMaster $::env(IDLE_CELL)]
if {$m == "NULL"} {
  puts "NO MASTER $::env(IDLE_CELL)"
  exit 1
}
puts "MASTER [$m getName] [$m getWidth] [$m getHeight] [[$m getSite] getName] [$m getType]"
foreach t [$m getMTerms] {
  set n 0
  foreach p [$t getMPins] {
    foreach b [$p getGeometry] { incr n }
  }
  puts "MTERM [$t getName] [$t getIoType] [$t getSigType] [$t getShape] $n"
}
set n 0
foreach b [$m getObstructions] { incr n }
puts "OBS $n"
