set stream [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $stream "$corner setup [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts $stream "$corner hold [format %.4f [sta::worst_slack -min -corner $corner]]"
}
close $stream
