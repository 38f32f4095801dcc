read_liberty $::env(OBCELL_LIBERTY)
read_db $::env(OBCELL_ODB)
read_sdc $::env(OBCELL_SDC)
read_spef $::env(OBCELL_SPEF)

set block [ord::get_db_block]
set cell_area 0
set logic_area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set area [expr {[$master getWidth] * [$master getHeight] / 1e6}]
  set cell_area [expr {$cell_area + $area}]
  if {![string match obc_fill* [$master getName]]} {
    set logic_area [expr {$logic_area + $area}]
  }
}
set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / 1e6}]

puts "cell_area_um2 = $cell_area"
puts "placed_area_um2 = $logic_area"
puts "core_area_um2 = $core_area"
puts "instances = [llength [$block getInsts]]"
puts "setup_slack_ns = [sta::worst_slack -max]"
puts "hold_slack_ns = [sta::worst_slack -min]"
