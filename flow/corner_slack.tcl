# Worst setup and hold slack of each corner, on the final parasitics

set handle [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check min_max} {setup max hold min} {
        set slack [sta::worst_slack_scene $scene $min_max]
        puts $handle [format "%s %s %.4f" $corner $check [sta::time_sta_ui $slack]]
    }
}
close $handle
