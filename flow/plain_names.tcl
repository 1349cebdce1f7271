# Icarus can't match escaped names in an SDF file, so instances and inner nets of
# the flattened netlist (state_gate.gate) get plain names before the floorplan. The
# nets count too, because the clock tree names its buffers after them.
proc plain_name {name} {
  regsub -all {[^A-Za-z0-9_]+} [string map {\\ {}} $name] _
}

set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set plain [plain_name [$inst getName]]
  if {$plain eq [$inst getName]} continue
  if {[$block findInst $plain] ne "NULL"} {
    error "instance $plain exists already"
  }
  $inst rename $plain
}
foreach net [$block getNets] {
  set plain [plain_name [$net getName]]
  if {$plain eq [$net getName] || [llength [$net getBTerms]] > 0} continue
  if {[$block findNet $plain] ne "NULL"} {
    error "net $plain exists already"
  }
  $net rename $plain
}
