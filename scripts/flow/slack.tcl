source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# per-corner worst slack in seconds, because 6_report.json holds only the
# worst over both corners
set report [open $::env(REPORTS_DIR)/kisbal_slack.txt w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check min_max} {setup max hold min} {
        puts $report "${check}_slack_${corner} [sta::worst_slack_scene $scene $min_max]"
    }
}
close $report
