# worst setup and hold slack of the routed block at one corner, with that corner's Liberty alone
foreach name {LIBERTY ODB SPEF SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "slack.tcl: $name names no readable file"
    exit 1
  }
}

read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

proc pin_or_port {pin} {
  set name [get_full_name $pin]
  set ports [get_ports -quiet $name]
  if {[llength $ports]} { return $ports }
  return [get_pins $name]
}

# the data part of the worst path that has one (a reset wire alone has next to no delay),
# then of the same path with the derate taken off
proc worst_path {min_max} {
  foreach end [find_timing_paths -path_delay $min_max -group_path_count 50 -endpoint_path_count 1] {
    set path [$end path]
    set start [$path start_path]
    set delay [expr {[$path arrival] - [$start arrival]}]
    if {$delay > 1e-12} {
      return [list [pin_or_port [$start pin]] [pin_or_port [$path pin]] $delay]
    }
  }
  puts stderr "slack.tcl: no constrained $min_max path with a data delay"
  exit 1
}

proc path_delay {min_max from to} {
  set path [[lindex [find_timing_paths -path_delay $min_max -from $from -to $to] 0] path]
  return [expr {[$path arrival] - [[$path start_path] arrival]}]
}

puts [format "setup_slack_ns = %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack_ns = %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]

lassign [worst_path max] late_from late_to late_derated
lassign [worst_path min] early_from early_to early_derated
set_timing_derate -early 1.0
set_timing_derate -late 1.0
set late_plain [path_delay max $late_from $late_to]
set early_plain [path_delay min $early_from $early_to]

# delays are single precision in OpenSTA, so a ratio of two path delays is good to about 0.01 %
puts [format "late_derate_pct = %.2f" [expr {100.0 * ($late_derated / $late_plain - 1.0)}]]
puts [format "early_derate_pct = %.2f" [expr {100.0 * (1.0 - $early_derated / $early_plain)}]]

report_design_area
report_power
