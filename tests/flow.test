# Tests of the flow bench's figures
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. flow slack.tcl]

set cases [file join [file dirname [info script]] cases]

proc flow_case {name} {
    file join $::cases $name
}

# slow misses setup by 0.125 ns, fast misses hold by 0.042 ns
test corner-known {one corner's setup and hold slack, a negative one kept negative} -body {
    slack::read_corner [flow_case flow_slow.txt]
} -result {setup -0.1250 hold 0.3349}

test worst-both-orders {the worst of two corners, in either order} -body {
    list [slack::worst [list [flow_case flow_slow.txt] [flow_case flow_fast.txt]]] \
        [slack::worst [list [flow_case flow_fast.txt] [flow_case flow_slow.txt]]]
} -result {{setup -0.1250 hold -0.0420} {setup -0.1250 hold -0.0420}}

test timing-missing {a corner without its log fails} -body {
    slack::worst [list [flow_case flow_slow.txt] [flow_case flow_none.txt]]
} -returnCodes error -match glob -result {slack: no timing log*}

test timing-unconstrained {an infinite slack, nothing timed, fails} -body {
    slack::read_corner [flow_case flow_unconstrained.txt]
} -returnCodes error -match glob -result {slack: unreadable line 'worst slack max INF'*}

test timing-cut {a log without its hold line fails} -body {
    slack::read_corner [flow_case flow_cut.txt]
} -returnCodes error -match glob -result {slack: * has 0 lines of worst min slack*}

test route-known {violations agree between the metrics and the report} -body {
    slack::route_violations [flow_case flow_metrics.txt] [flow_case flow_drc.txt]
} -result 3

test route-clean {an empty report and a count of 0} -body {
    slack::route_violations [flow_case flow_metrics_clean.txt] [flow_case flow_drc_clean.txt]
} -result 0

test route-missing-report {no DRC report fails} -body {
    slack::route_violations [flow_case flow_metrics_clean.txt] [flow_case flow_none.txt]
} -returnCodes error -match glob -result {slack: no router DRC report*}

test route-missing-metrics {no metrics file fails} -body {
    slack::route_violations [flow_case flow_none.txt] [flow_case flow_drc_clean.txt]
} -returnCodes error -match glob -result {slack: no router metrics*}

test route-garbled-metrics {metrics cut off mid-file fail} -body {
    slack::route_violations [flow_case flow_metrics_garbled.txt] [flow_case flow_drc_clean.txt]
} -returnCodes error -match glob -result {slack: * are not JSON}

test route-unrouted {metrics without the router's count fail} -body {
    slack::route_violations [flow_case flow_metrics_unrouted.txt] [flow_case flow_drc_clean.txt]
} -returnCodes error -match glob -result {slack: * have no detailedroute__route__drc_errors}

test route-garbled-report {a report cut off mid-record fails} -body {
    slack::route_violations [flow_case flow_metrics.txt] [flow_case flow_drc_garbled.txt]
} -returnCodes error -match glob -result {slack: unreadable line 'bbox = *}

test route-disagree {a count that the report does not hold fails} -body {
    slack::route_violations [flow_case flow_metrics.txt] [flow_case flow_drc_clean.txt]
} -returnCodes error -match glob -result {slack: * holds 0 violations against 3 in *}

cleanupTests
