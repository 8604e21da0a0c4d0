# ============================================================================
# sta.tcl             final timing of column_ctrl at one Liberty corner
# ============================================================================

# Inputs from FLOW_LIBERTY, FLOW_RESULTS (the flow's results) and FLOW_SDC.
# The parasitics are the flow's own extraction, at its one RC corner.

read_liberty $env(FLOW_LIBERTY)
read_verilog $env(FLOW_RESULTS)/6_final.v
link_design column_ctrl
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $env(FLOW_RESULTS)/6_final.spef

# Every endpoint constrained, every net annotated
check_setup -verbose
report_parasitic_annotation -report_unannotated

report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
