# Slack at each corner and electrical checks of the routed design with its extracted parasitics
# (POST_FINAL_REPORT_TCL), written for tools/flow_report.py as pp_seq_checks.rpt.
set ::clock_tree_built 1
source $::env(PP_SEQ_SDC)
# The SDC's loads and derates count only once the parasitics are read again
read_spef $::env(RESULTS_DIR)/6_final.spef

# The hand-made clock gate must still be there with its supplies connected
foreach gate [get_cells -filter "ref_name == sg13g2_lgcp_1" *] {
  foreach iterm [[sta::sta_to_db_inst $gate] getITerms] {
    if {[$iterm getNet] eq "NULL"} { error "[get_full_name $gate]/[[$iterm getMTerm] getName] is not connected" }
  }
}

set rpt $::env(REPORTS_DIR)/pp_seq_checks.rpt
set out [open $rpt.part w]
foreach corner $::env(CORNERS) {
  foreach {name side} {setup_slack_ns -max hold_slack_ns -min} {
    puts $out "$corner $name [format %.4f [sta::worst_slack $side -corner $corner]]"
  }
}
puts $out "all max_slew [sta::max_slew_violation_count]"
puts $out "all max_capacitance [sta::max_capacitance_violation_count]"
puts $out "all max_fanout [sta::max_fanout_violation_count]"
puts $out "all clock_gates [llength [get_cells -filter "ref_name == sg13g2_lgcp_1" *]]"
close $out

# The clock gate's GATE checks (DR6) and what is left untimed, for the record
report_checks -path_delay min_max -through [get_pins -of_objects [get_cells -filter "ref_name == sg13g2_lgcp_1" *] -filter "name == GATE"] \
  -format full_clock_expanded -digits 4 > $::env(REPORTS_DIR)/pp_seq_gate.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 > $::env(REPORTS_DIR)/pp_seq_hold.rpt
report_checks -path_delay max -group_path_count 5 -digits 4 > $::env(REPORTS_DIR)/pp_seq_setup.rpt
check_setup -verbose > $::env(REPORTS_DIR)/pp_seq_check_setup.rpt
file rename -force $rpt.part $rpt
