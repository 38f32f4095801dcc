# A dont_touch instance keeps global_connect from its supply pins, so connect them first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

foreach instance [get_cells *] {
  set_dont_touch $instance
}
puts "obcell: dont_touch on [llength [get_cells *]] instances"
