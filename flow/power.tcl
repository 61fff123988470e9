foreach name {TYPICAL_LIB FINAL_ODB FINAL_SPEF NEPTIC_ROOT ACTIVITY_VCD} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}

read_liberty $::env(TYPICAL_LIB)
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)

set ::clock_tree_built 1
read_sdc $::env(NEPTIC_ROOT)/flow/constraint.sdc

read_vcd -scope power_tb/dut $::env(ACTIVITY_VCD)
report_activity_annotation
report_power -digits 6
