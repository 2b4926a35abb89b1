# Sign-off timing of the routed controller at one Liberty corner (openroad -exit flow/sta.tcl):
# the flow's final database and its RCX parasitics, flow/constraint.sdc, a propagated clock and
# a 5% derate on every cell and wire delay (late 1.05, early 0.95). flow/run.py sets
# STA_CORNER, STA_LIB, STA_ODB, STA_SPEF and STA_SDC, and reads the lines
# "worst slack max|min N" (ns) and the parasitics' annotation.
if { ![info exists ::env(STA_CORNER)] } {
  puts "sta: error STA_CORNER not set"
  exit 1
}
foreach v {STA_LIB STA_ODB STA_SPEF STA_SDC} {
  if { ![info exists ::env($v)] || ![file readable $::env($v)] } {
    puts "sta: error $v not set or unreadable"
    exit 1
  }
}
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

puts "sta: corner $::env(STA_CORNER) [file tail $::env(STA_LIB)]"
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock -digits 3
report_checks -path_delay min -format full_clock -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
