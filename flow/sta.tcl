# Wake sequencer timing at both corners

proc fail { message } {
  puts "error: $message"
  exit 1
}

proc require_file { path } {
  if { ![file readable $path] } {
    fail "cannot read $path"
  }
  return $path
}

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set logs $::env(LOG_DIR)
set corners {slow fast}

# Load both corners and the routed design
define_corners {*}$corners
foreach corner $corners {
  set key "[string toupper $corner]_LIB_FILES"
  foreach lib $::env($key) {
    read_liberty -corner $corner [require_file $lib]
  }
}
read_db [require_file $results/6_final.odb]
read_sdc [require_file $::env(FLOWSENSE_ROOT)/flow/constraint.sdc]
set_propagated_clock [all_clocks]

# Annotate the flow's extracted wires at both corners
foreach corner $corners {
  read_spef -corner $corner [require_file $results/6_final.spef]
}

# Collect the worst slack of each check at each corner
set data_pins {}
set async_pins {}
foreach pin [all_registers -data_pins] {
  lappend data_pins [get_property $pin full_name]
}
foreach pin [all_registers -async_pins] {
  lappend async_pins [get_property $pin full_name]
}
if { [llength $async_pins] == 0 || [llength $data_pins] == 0 } {
  fail "no register pins found in the routed design"
}

set worst_setup ""
set worst_hold ""
foreach corner $corners {
  array unset worst
  array unset ends
  array unset timed
  foreach delay {max min} {
    set path_ends [find_timing_paths -path_delay $delay -scenes $corner \
      -group_path_count 1000 -endpoint_path_count 1]
    foreach path_end $path_ends {
      set role [$path_end check_role]
      set slack [expr {[$path_end slack] * 1e9}]
      set pin [get_property [$path_end pin] full_name]
      lappend ends($role) $pin
      if { ![info exists worst($role)] || $slack < $worst($role) } {
        set worst($role) $slack
      }
    }
  }

  # Every register must be timed on its data and reset pins
  foreach role {setup hold recovery removal} {
    set timed($role) [expr {[info exists ends($role)] ? $ends($role) : {}}]
  }
  foreach pin $data_pins {
    if { [lsearch -exact $async_pins $pin] >= 0 } {
      continue
    }
    foreach role {setup hold} {
      if { [lsearch -exact $timed($role) $pin] < 0 } {
        fail "$pin has no $role check at the $corner corner"
      }
    }
  }
  foreach pin $async_pins {
    foreach role {recovery removal} {
      if { [lsearch -exact $timed($role) $pin] < 0 } {
        fail "$pin has no $role check at the $corner corner"
      }
    }
  }
  foreach role {setup hold recovery removal} {
    if { ![info exists worst($role)] } {
      fail "no $role check at the $corner corner"
    }
  }

  puts [format "flow: %s corner, setup %.3f ns, recovery %.3f ns, hold %.3f ns, removal %.3f ns" \
    $corner $worst(setup) $worst(recovery) $worst(hold) $worst(removal)]
  foreach role {setup recovery} {
    if { $worst_setup eq "" || $worst($role) < $worst_setup } {
      set worst_setup $worst($role)
    }
  }
  foreach role {hold removal} {
    if { $worst_hold eq "" || $worst($role) < $worst_hold } {
      set worst_hold $worst($role)
    }
  }
}

# Count the detailed router's markers and check its own total
set drc_report [require_file $reports/5_route_drc.rpt]
set handle [open $drc_report]
set markers [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
set handle [open [require_file $logs/5_2_route.log]]
set totals [regexp -all -inline -line {Number of violations = (\d+)} [read $handle]]
close $handle
if { [llength $totals] == 0 } {
  fail "the detailed router's log gives no violation count"
}
set router_total [lindex $totals end]
if { $router_total != $markers } {
  fail "the router's log ends with $router_total violations, its report holds $markers"
}

# Check antennas on the final layout
set antennas [check_antennas]
if { ![string is integer -strict $antennas] } {
  fail "check_antennas gave no count"
}
puts "flow: $markers routing markers in $drc_report, $antennas nets with antenna violations"

puts [format "setup_slack_ns = %.3f" $worst_setup]
puts [format "hold_slack_ns = %.3f" $worst_hold]
puts "violations = [expr {$markers + $antennas}]"
