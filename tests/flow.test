package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]
set cases [file join $root tests cases]

proc flow_case {route final corners} {
    global cases
    flow::figures [file join $cases $route] [file join $cases $final] [file join $cases $corners]
}

# KNOWN ANSWERS
# The worst setup path at slow comes second in its section, the worst hold
# path at slow and fast comes first. Setup is worse at slow and hold at fast.
test flow-1.1 {figures from the corners report and the route metrics} -body {
    flow_case flow_route.json flow_final.json flow_corners.rpt
} -result {violations 5 setup_slack_slow_ns 1.2345 hold_slack_slow_ns 0.5000 setup_slack_fast_ns 3.9000 hold_slack_fast_ns 0.2100}

test flow-1.2 {a violated hold path keeps its sign} -body {
    dict get [flow_case flow_route.json flow_final_violated.json flow_corners_violated.rpt] hold_slack_fast_ns
} -result -0.1234

test flow-1.3 {the per-iteration counts are not read as the final one} -body {
    flow::metric [file join $cases flow_route.json] detailedroute__route__drc_errors
} -result 3.0

# BROKEN INPUTS
test flow-2.1 {a missing section fails} -body {
    flow_case flow_route.json flow_final.json flow_corners_no_fast_hold.rpt
} -returnCodes error -match glob -result {no hold slack at corner fast in *}

test flow-2.2 {a missing report fails} -body {
    flow_case flow_route.json flow_final.json flow_corners_absent.rpt
} -returnCodes error -match glob -result {flow report * is missing}

test flow-2.3 {a garbled slack fails} -body {
    flow_case flow_route.json flow_final.json flow_corners_garbled.rpt
} -returnCodes error -match glob -result {slack in section {slow setup} * is garbled: 1.23.45}

test flow-2.4 {a garbled metric fails} -body {
    flow_case flow_route_garbled.json flow_final.json flow_corners.rpt
} -returnCodes error -match glob -result {metric detailedroute__route__drc_errors * is garbled: "N/A"}

test flow-2.5 {a missing metric fails} -body {
    flow_case flow_route.json flow_final_no_hold.json flow_corners.rpt
} -returnCodes error -match glob -result {metric finish__timing__hold__ws is missing from *}

test flow-2.6 {a path filed under the wrong corner fails} -body {
    flow_case flow_route.json flow_final.json flow_corners_crossed.rpt
} -returnCodes error -match glob -result {a path of corner fast lies in section {slow hold} *}

test flow-2.7 {a corners report that disagrees with the stock worst slack fails} -body {
    flow_case flow_route.json flow_final_disagrees.json flow_corners.rpt
} -returnCodes error -match glob -result {worst setup slack is 1.2345 ns in * but 0.8765 ns in *}

cleanupTests
