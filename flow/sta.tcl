# Routed timing of the control logic at one corner, run by OpenSTA
set corner  $::env(CORNER)
set liberty $::env(LIBERTY)
set results $::env(RESULTS)

read_liberty $liberty
read_verilog $results/6_final.v
link_design control
set sta_recovery_removal_checks_enabled 1

# A pattern that matches nothing only warns, and the exception it was meant for
# would vanish. We stop on any message from the constraints instead.
sta::with_output_to_variable messages { read_sdc $::env(SDC) }
if {[string trim $messages] != ""} {
  puts stderr "$corner: constraints\n$messages"
  exit 1
}

# The routed netlist has its clock tree, so clk arrives through the gate and
# the buffers as built. The virtual clock stays ideal.
set_propagated_clock [get_clocks clk]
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
# clk starts no data path of its own, so we look for the paths it launches.
# tx goes nowhere but the first flop of its synchroniser, which the constraints
# leave untimed, so we ask instead that this flop is all it reaches.
foreach port [get_ports *] {
  set name [get_full_name $port]
  if {$name == "clk"} {
    set paths [find_timing_paths -from [get_clocks clk]]
  } elseif {$name == "tx"} {
    set paths {}
    foreach pin [get_fanout -from $port -endpoints_only -flat] {
      lappend paths [get_full_name $pin]
    }
    if {[lsearch -not -glob $paths {burst_sequencer.tx_sync\[0\]*/D}] >= 0} {
      puts stderr "$corner: tx reaches more than its synchroniser ($paths)"
      exit 1
    }
  } elseif {[get_property $port direction] == "input"} {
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

# worst slack of each check
# Recovery and removal come out of the same max and min searches as setup and
# hold, so we split the paths by the role of their end check.
proc worst_slack {delay asynchronous} {
  set paths [find_timing_paths -path_delay $delay -sort_by_slack \
    -group_path_count 100000 -endpoint_path_count 1]
  foreach path $paths {
    set role [$path check_role]
    if {($role == "recovery" || $role == "removal") == $asynchronous} {
      return [get_property $path slack]
    }
  }
  return ""
}

foreach {name delay asynchronous} {
  setup    max 0
  hold     min 0
  recovery max 1
  removal  min 1
} {
  set slack [worst_slack $delay $asynchronous]
  if {$slack == ""} {
    puts stderr "$corner: no $name path"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.3f" $name $corner $slack]
}

set period [get_property [get_clocks clk] period]
puts [format "clock_period_%s_ns = %.3f" $corner $period]
