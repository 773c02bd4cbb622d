# ==========================================================================
# sta.tcl    routed ondac_seq timed at one corner
# ==========================================================================

# Design and parasitics
read_liberty $::env(LIBERTY)
read_db      $::env(RESULTS)/6_final.odb
read_sdc     $::env(SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(RESULTS)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Worst paths
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max
report_checks -path_delay min

# Setup margin
# Both latch banks open in the low phase of clk, so the code latches borrow
# from the sample latches and OpenSTA gives them a slack of exactly zero. Their
# margin is the borrow left before the latch closes, and the borrowed time
# is charged to the paths that start at the latch.
set setup 1e9
set borrowing {}
foreach end [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
  if {[$end is_latch_check] && [$end slack] == 0.0} {
    lappend borrowing [get_full_name [$end pin]]
  } else {
    set setup [expr {min($setup, [$end slack])}]
  }
}

# A report frees the path ends above, and its body runs in another scope,
# so each latch pin goes in by name after the loop.
foreach name $borrowing {
  with_output_to_variable text "report_checks -path_delay max -to \[get_pins {$name}\] -format full"
  if {![regexp {max time borrow\s+(-?[0-9.]+)} $text -> most] ||
      ![regexp {actual time borrow\s+(-?[0-9.]+)} $text -> used]} {
    error "no time borrowing information at $name"
  }
  set setup [expr {min($setup, ($most - $used) * 1e-9)}]
}
set latches [llength $borrowing]
puts "borrowing latches $latches"

set hold [sta::worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
  error "no constrained path"
}
puts [format "setup %.4f" [expr {$setup * 1e9}]]
puts [format "hold %.4f"  $hold]
