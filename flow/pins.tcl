# Draw the signal pins in metal

# The router stops short of a pin's middle, where the GDS gets the pin's
# label, so draw each pin shape as wiring of its net: the label then lies on
# metal for extraction and LVS.
set block [ord::get_db_block]
foreach bterm [$block getBTerms] {
  set net [$bterm getNet]
  if {[$net getSigType] ne "SIGNAL"} {
    continue
  }
  foreach bpin [$bterm getBPins] {
    foreach box [$bpin getBoxes] {
      set wire [odb::dbSWire_create $net ROUTED]
      odb::dbSBox_create $wire [$box getTechLayer] \
        [$box xMin] [$box yMin] [$box xMax] [$box yMax] IOWIRE
    }
  }
  $net setSpecial
}
