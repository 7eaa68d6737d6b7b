# Figures of the flow bench, read from its timing logs and the router's own reports

package require json

namespace eval slack {}

# setup and hold slack of one corner, from report_worst_slack
proc slack::read_corner {path} {
    if {![file readable $path]} {
        error "slack: no timing log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set result [dict create]
    foreach {figure side} {setup max hold min} {
        set lines [regexp -all -inline -line "^worst slack $side .*$" $text]
        if {[llength $lines] != 1} {
            error "slack: $path has [llength $lines] lines of worst $side slack, not one"
        }
        # An INF slack means that nothing was timed, so it fails like any unreadable line.
        if {![regexp {^worst slack \S+ (-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?)\s*$} [lindex $lines 0] \
                -> value]} {
            error "slack: unreadable line '[lindex $lines 0]' in $path"
        }
        dict set result $figure $value
    }
    return $result
}

# least of each figure over the corners
proc slack::worst {paths} {
    if {![llength $paths]} {
        error "slack: no corner to read"
    }
    set worst [dict create]
    foreach path $paths {
        dict for {figure value} [read_corner $path] {
            if {![dict exists $worst $figure] || $value < [dict get $worst $figure]} {
                dict set worst $figure $value
            }
        }
    }
    return $worst
}

# Violations left by the detailed router, from its metrics. Its DRC report must hold as
# many records, so that a stale or cut-off file is caught.
proc slack::route_violations {metrics report} {
    if {![file readable $metrics]} {
        error "slack: no router metrics $metrics"
    }
    set channel [open $metrics r]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} values] || [catch {dict size $values}]} {
        error "slack: router metrics $metrics are not JSON"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $values $key]} {
        error "slack: router metrics $metrics have no $key"
    }
    set count [dict get $values $key]
    if {![string is digit -strict $count]} {
        error "slack: $key is '$count' in $metrics"
    }

    set records [read_drc $report]
    if {$records != $count} {
        error "slack: $report holds $records violations against $count in $metrics"
    }
    return $count
}

# records of the DRC report, each a 'violation type:' line and its indented detail
proc slack::read_drc {path} {
    if {![file readable $path]} {
        error "slack: no router DRC report $path"
    }
    set channel [open $path r]
    set records 0
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[string match "violation type: *" $line]} {
            incr records
        } elseif {!$records || ![string is space [string index $line 0]]} {
            close $channel
            error "slack: unreadable line '$line' in $path"
        }
    }
    close $channel
    return $records
}
