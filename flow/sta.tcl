# OpenSTA on the routed sar_ctrl with one Liberty corner loaded, the flow's SDC and its 5 % derate.
# Environment: LIBERTY, RESULTS (the flow's results folder), SDC; VCD and VCD_SCOPE for power.

# DESIGN
read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design sar_ctrl
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# TIMING
# Recovery and removal of the synchronised reset count with setup and hold.
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 2 -digits 3

# POWER
if {[info exists ::env(VCD)]} {
  read_vcd -scope $::env(VCD_SCOPE) $::env(VCD)
  report_activity_annotation
  report_power -digits 6
}
