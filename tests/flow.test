# ---------------------------------------------------------------------------
# flow.test    flow figures from the flow's reports
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow run.tcl]
set cases [file join $root tests cases]

proc case {name} {
    global cases
    file join $cases $name
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test flow-route "final violation count, not an iteration's" -body {
    flow::route_violations [case flow_route_known.json]
} -result 3

test flow-figures "each corner's slack under its own name, with its sign" -body {
    flow::figures [case flow_route_known.json] [case flow_slack_known.rpt]
} -result "route_violations = 3
setup_slack_slow_ns = 77.5000
hold_slack_slow_ns = 0.7500
setup_slack_fast_ns = 79.2500
hold_slack_fast_ns = -0.1250"

test flow-reordered "the report's order does not move a figure" -body {
    string equal [flow::figures [case flow_route_known.json] [case flow_slack_reordered.rpt]] \
        [flow::figures [case flow_route_known.json] [case flow_slack_known.rpt]]
} -result 1

# ---------------------------------------------------------------------------
# Missing and garbled reports
# ---------------------------------------------------------------------------

test flow-route-missing "no final count is an error" -body {
    flow::route_violations [case flow_route_missing.json]
} -returnCodes error -match glob -result "no single violation count*"

test flow-route-garbled "a count that is not a number is an error" -body {
    flow::route_violations [case flow_route_garbled.json]
} -returnCodes error -match glob -result "not a count*"

test flow-slack-missing "a corner's hold slack missing is an error" -body {
    flow::corner_slack [case flow_slack_missing.rpt]
} -returnCodes error -match glob -result "no fast hold slack*"

test flow-slack-garbled "nan is an error" -body {
    flow::corner_slack [case flow_slack_garbled.rpt]
} -returnCodes error -match glob -result "not a finite slack*"

test flow-slack-twice "a slack given twice is an error" -body {
    flow::corner_slack [case flow_slack_twice.rpt]
} -returnCodes error -match glob -result "slow hold slack twice*"

test flow-no-report "a missing report is an error" -body {
    flow::corner_slack [case no_such_report.rpt]
} -returnCodes error -match glob -result "no report*"

cleanupTests
