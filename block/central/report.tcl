read_liberty $::env(OBCELL_LIBERTY)
read_db $::env(OBCELL_ODB)
read_sdc $::env(OBCELL_SDC)
read_spef $::env(OBCELL_SPEF)

set block [ord::get_db_block]
set cell_area 0
set logic_area 0
set tap_area 0
set taps {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set area [expr {[$master getWidth] * [$master getHeight] / 1e6}]
  set cell_area [expr {$cell_area + $area}]
  if {![string match obc_fill* [$master getName]]} {
    set logic_area [expr {$logic_area + $area}]
  }
  if {[$master getType] in {CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST ENDCAP_TOPLEFT ENDCAP_TOPRIGHT ENDCAP_BOTTOMLEFT ENDCAP_BOTTOMRIGHT}} {
    set tap_area [expr {$tap_area + $area}]
    lappend taps [$inst getName]
  }
}
set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / 1e6}]

puts "cell_area_um2 = $cell_area"
puts "placed_area_um2 = $logic_area"
puts "tap_area_um2 = $tap_area"
puts "taps = [lsort $taps]"
puts "core_area_um2 = $core_area"
puts "rows = [llength [$block getRows]]"
puts "instances = [llength [$block getInsts]]"
puts "setup_slack_ns = [sta::worst_slack -max]"
puts "hold_slack_ns = [sta::worst_slack -min]"

# The latch's D to Q arc: the worst path through its output
set through_latch [lindex [find_timing_paths -through [get_pins latch/Q] -path_delay max] 0]
puts "latch_slack_ns = [get_property $through_latch slack]"
