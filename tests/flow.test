# Tests of scripts/flow_figures.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts flow_figures.tcl]

proc case {name} {
    return [flow::read_report [file join $::cases $name]]
}

# DRC reports
test flow-drc-clean {an empty report is a clean design} -body {
    flow::drc_count [case flow_reports/drc.rpt]
} -result 0

test flow-drc-five {five violations of the router's check} -body {
    flow::drc_count [case flow_drc_five.rpt]
} -result 5

test flow-drc-no-box {a violation cut short fails} -body {
    flow::drc_count [case flow_drc_no_box.rpt]
} -returnCodes error -result {DRC report: violation 3 has no box}

test flow-drc-garbled {an unknown line fails} -body {
    flow::drc_count [case flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {DRC report: garbled line: Metal Spacing*}

# Antenna logs
test flow-antenna-clean {a clean antenna check} -body {
    flow::antenna_count [case flow_reports/checks.log]
} -result 0

test flow-antenna-three {three nets, not the four pins} -body {
    flow::antenna_count [case flow_antenna_three.log]
} -result 3

test flow-antenna-garbled {a count that is not a number fails} -body {
    flow::antenna_count [case flow_antenna_garbled.log]
} -returnCodes error -match glob -result {antenna log: garbled line*}

test flow-antenna-missing {a log without the check fails} -body {
    flow::antenna_count [case flow_antenna_missing.log]
} -returnCodes error -result {antenna log: 0 net violation counts, expected one}

# Path reports
test flow-slack-worst-last {the worst group last} -body {
    flow::worst_slack [case flow_slack_worst_last.rpt]
} -result 0.8580

test flow-slack-worst-first {the worst group first} -body {
    flow::worst_slack [case flow_slack_worst_first.rpt]
} -result 0.8580

test flow-slack-violated {a negative slack keeps its sign} -body {
    flow::worst_slack [case flow_slack_violated.rpt]
} -result -0.6420

test flow-slack-garbled {an unreadable slack fails} -body {
    flow::worst_slack [case flow_slack_garbled.rpt]
} -returnCodes error -match glob -result {path report: garbled slack line:*}

test flow-slack-none {a report without paths fails} -body {
    flow::worst_slack [case flow_slack_none.rpt]
} -returnCodes error -result {path report: no slack}

test flow-report-missing {a missing report fails} -body {
    flow::read_report [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {missing report *}

# Figures of a routed run
# Setup is worst at the slow corner and hold at the fast one, so each corner
# order puts one worst first and the other last.
test flow-figures {the routed run's figures in one corner order} -body {
    set figures [flow::figures [file join $cases flow_reports] {slow fast}]
    dict with figures {
        list $violations $setup_slack_ns $hold_slack_ns $setup_slack_fast_ns $hold_slack_slow_ns
    }
} -result {0 0.8580 0.1306 1.4284 0.3799}

test flow-figures-swapped {the same in the other corner order} -body {
    set figures [flow::figures [file join $cases flow_reports] {fast slow}]
    dict with figures {list $violations $setup_slack_ns $hold_slack_ns}
} -result {0 0.8580 0.1306}

test flow-figures-corner {a corner without reports fails} -body {
    flow::figures [file join $cases flow_reports] {slow typical}
} -returnCodes error -match glob -result {missing report *setup_typical.rpt}

cleanupTests
