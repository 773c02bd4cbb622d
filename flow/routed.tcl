# ==========================================================================
# routed.tcl    antenna and unrouted nets of the final ondac_seq
# ==========================================================================
read_db $::env(RESULTS)/6_final.odb

check_antennas
set antennas [ant::antenna_violation_count]

# Every signal net with two or more pins must carry a wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial]} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}

puts "antennas $antennas"
puts "unrouted $unrouted"
