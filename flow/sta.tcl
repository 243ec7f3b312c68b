# ---- sta.tcl: OpenSTA on the flow's final result at one corner (run by flow/run.tcl) ----
# env: FLOW_RESULTS (the flow's results folder), FLOW_LIB (one Liberty file), FLOW_SDC.
read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design fratail_seq
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
