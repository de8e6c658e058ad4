# Routed timing of the gain decoder at one corner, run by OpenSTA
set corner  $::env(CORNER)
set liberty $::env(LIBERTY)
set results $::env(RESULTS)

read_liberty $liberty
read_verilog $results/6_final.v
link_design gain_ctrl
read_sdc $::env(SDC)
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every net annotated and the constraints complete
sta::with_output_to_variable annotation { report_parasitic_annotation }
puts $annotation
if {![regexp {Found 0 unannotated drivers} $annotation]
    || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
  puts stderr "$corner: parasitics incomplete"
  exit 1
}
sta::with_output_to_variable problems { check_setup -verbose }
if {[string trim $problems] != ""} {
  puts stderr "$corner: check_setup\n$problems"
  exit 1
}

# every port must be on a timed path
foreach port [get_ports *] {
  set name [get_full_name $port]
  if {[get_property $port direction] == "input"} {
    set paths [find_timing_paths -from $port -unique_paths_to_endpoint]
  } else {
    set paths [find_timing_paths -to $port]
  }
  if {[llength $paths] == 0} {
    puts stderr "$corner: no timed path at port $name"
    exit 1
  }
}

report_checks -path_delay min_max -group_path_count 3 -digits 3 -format full_clock_expanded
report_check_types -violators

foreach {delay name} {max setup min hold} {
  set paths [find_timing_paths -path_delay $delay -sort_by_slack]
  if {[llength $paths] == 0} {
    puts stderr "$corner: no $name path"
    exit 1
  }
  set slack [get_property [lindex $paths 0] slack]
  puts [format "%s_slack_%s_ns = %.3f" $name $corner $slack]
}
