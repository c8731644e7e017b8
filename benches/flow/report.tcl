# Routed timing at one corner

# Load the layout, one corner's Liberty and the extracted parasitics
set corner $::env(JUJUBE_CORNER)
read_db $::env(JUJUBE_ODB)
foreach library $::env(JUJUBE_LIBERTY) {
  read_liberty $library
}
read_spef $::env(JUJUBE_SPEF)
read_sdc $::env(JUJUBE_SDC)
set_propagated_clock [all_clocks]

proc section { name } {
  puts "== $name"
}

# Data delay of a path from its first point to its endpoint
proc path_delay { path_end } {
  set points [get_property $path_end points]
  set first [get_property [lindex $points 0] arrival]
  set last [get_property [lindex $points end] arrival]
  return [expr {$last - $first}]
}

# Worst register-to-register path, for max or min
proc register_delay { kind } {
  set ends [find_timing_paths -path_delay $kind -from [all_registers -clock_pins] \
    -to [all_registers -data_pins] -group_path_count 1]
  if { [llength $ends] == 0 } {
    error "no register-to-register $kind path"
  }
  set end [lindex $ends 0]
  return [list [get_property [get_property $end startpoint] full_name] \
    [get_property [get_property $end endpoint] full_name] [path_delay $end]]
}

# Same path with the derates removed
proc plain_delay { kind from to } {
  set ends [find_timing_paths -path_delay $kind -from [get_pins $from] -to [get_pins $to] \
    -group_path_count 1]
  if { [llength $ends] == 0 } {
    error "no $kind path from $from to $to"
  }
  return [path_delay [lindex $ends 0]]
}

# Report units, clocks and the worst slacks
section "corner $corner"
report_units
section "clocks"
report_clock_properties
section "worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# List anything left untimed
section "setup check"
check_setup -verbose

# Keep the worst paths for reading
section "setup paths"
report_checks -path_delay max -group_path_count 3 -digits 4
section "hold paths"
report_checks -path_delay min -group_path_count 3 -digits 4

# Measure the derate the timer applied
# The worst register path is timed again with the derates unset. The ratio of the two delays is the
# derate as applied, whatever the SDC's text says. This step comes last, since it changes the timing.
section "derate"
lassign [register_delay max] late_from late_to late_derated
lassign [register_delay min] early_from early_to early_derated
unset_timing_derate
set late_plain [plain_delay max $late_from $late_to]
set early_plain [plain_delay min $early_from $early_to]
puts [format "late %.7f over %.4f from %s to %s" [expr {$late_derated / $late_plain}] $late_plain \
  $late_from $late_to]
puts [format "early %.7f over %.4f from %s to %s" [expr {$early_derated / $early_plain}] $early_plain \
  $early_from $early_to]

section "end"
