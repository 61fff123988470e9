foreach name {CORNER_LIB FINAL_ODB FINAL_SPEF NEPTIC_ROOT} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}

read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)

set ::clock_tree_built 1
read_sdc $::env(NEPTIC_ROOT)/flow/constraint.sdc

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "SIGNAL"} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}

puts "corner [file rootname [file tail $::env(CORNER_LIB)]]"
puts "unrouted nets $unrouted"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
