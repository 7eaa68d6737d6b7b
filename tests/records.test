# Tests of the model records
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts records.tcl]

set cases [file join [file dirname [info script]] cases]

proc close_to {value expected {tolerance 1e-9}} {
    expr {abs($value / $expected - 1.0) < $tolerance}
}

test parameters-known {the bench's units turn into SI units} -body {
    set parameters [records::read_parameters [file join $cases records_parameters.log]]
    list [close_to [dict get $parameters k] 1.00057] [close_to [dict get $parameters i_leak] 1.09664e-12] \
        [close_to [dict get $parameters cint] 6.98448e-12] [close_to [dict get $parameters vth] 0.799462] \
        [close_to [dict get $parameters td] 57.6667e-9]
} -result {1 1 1 1 1}

test parameters-plusargs {every parameter goes to the model once, by its own name} -body {
    records::plusargs [records::read_parameters [file join $cases records_parameters.log]]
} -result {+k=1.00057 +i_leak=1.09664e-12 +cint=6.98448e-12 +vth=0.799462 +td=5.76667e-08}

test parameters-no-file {a missing log fails} -body {
    records::read_parameters [file join $cases no_such_file.log]
} -returnCodes error -match glob -result {records: no measurement file*}

test parameters-garbled {a garbled line fails} -body {
    records::read_parameters [file join $cases records_parameters_garbled.log]
} -returnCodes error -match glob -result {records: unreadable line 'cint_pf = 6.98 pF'*}

test parameters-missing {a missing parameter fails} -body {
    records::read_parameters [file join $cases records_parameters_missing.log]
} -returnCodes error -match glob -result {records: model parameter td_ns is missing*}

test parameters-negative {a negative threshold fails} -body {
    records::read_parameters [file join $cases records_parameters_negative.log]
} -returnCodes error -match glob -result {records: model parameter vth must be positive*}

test currents-grid {ten points a decade over four decades, both ends and 55 nA on it} -body {
    set currents [records::log_currents 0.55e-9 5.5e-6 10]
    list [llength $currents] [close_to [lindex $currents 0] 0.55e-9] [close_to [lindex $currents 20] 55e-9] \
        [close_to [lindex $currents end] 5.5e-6] [close_to [lindex $currents 1] [expr {0.55e-9 * pow(10, 0.1)}]]
} -result {41 1 1 1 1}

test currents-resistance {55 nA is 10 MOhm at 0.55 V} -body {
    close_to [records::resistance 55e-9] 10e6
} -result 1

# f = 100 Hz + 200 Hz/nA: the point at 2 nA reads 505 Hz, 5 Hz above the line
test deviation-known {a point above the line deviates upward, in % of its own reading} -body {
    lmap deviation [records::deviations {{1e-9 300.0} {2e-9 505.0} {3e-9 693.0}} 100.0 2e11] {
        format %.4f $deviation
    }
} -result {0.0000 0.9901 -1.0101}

test deviation-worst {the largest deviation is the fit's worst, in either order} -body {
    set points {{550e-9 99009.9} {275e-9 49751.2} {55e-9 9990.01} {5.5e-9 999.900}}
    set result {}
    foreach order [list $points [lreverse $points]] {
        lassign [linearity::fit $order] offset slope worst
        set signed [figures::worst_signed [records::deviations $order $offset $slope]]
        lappend result [expr {abs(abs($signed) - $worst) < 1e-9}] [expr {$signed < 0}]
    }
    set result
} -result {1 1 1 1}

test transfer-known {current and frequency of a transfer run} -body {
    set file [open [file join $cases records_transfer.txt] r]
    set output [read $file]
    close $file
    records::transfer_point $output
} -result {5.499871e-08 9.849869676e+03}

test transfer-missing {a run without its frequency fails} -body {
    set file [open [file join $cases records_transfer_short.txt] r]
    set output [read $file]
    close $file
    records::transfer_point $output
} -returnCodes error -result {records: no f_model_hz in the bench's output}

test transfer-nan {a frequency that is not a number fails} -body {
    records::transfer_point "cell_a = 5.499871e-08\nf_model_hz = nan"
} -returnCodes error -result {records: no f_model_hz in the bench's output}

proc readings_of {name wanted} {
    set file [open [file join $::cases $name] r]
    set output [read $file]
    close $file
    records::parse_readings $output $wanted
}

test readings-known {every reading in order} -body {
    readings_of records_readings.txt 6
} -result {1014 1015 1015 1014 1015 1014}

test readings-flagged {a flagged reading fails} -body {
    readings_of records_readings_flagged.txt 6
} -returnCodes error -match glob -result {records: a reading was flagged*}

test readings-short {fewer readings than asked fail} -body {
    readings_of records_readings_short.txt 6
} -returnCodes error -result {records: 5 readings of 6}

# mean 1001, sample deviation sqrt(4 / 3) = 1.1547 counts, 1153.5 ppm
test statistics-known {mean, spread and range} -body {
    lassign [records::statistics {1000 1002 1000 1002}] mean spread range
    list $mean [format %.1f $spread] $range
} -result {1001.0 1153.5 2}

test statistics-order {range of unequal readings in any order} -body {
    list [lindex [records::statistics {1000 1003 1001}] 2] [lindex [records::statistics {1003 1001 1000}] 2] \
        [lindex [records::statistics {1001 1000 1003}] 2]
} -result {3 3 3}

test statistics-steady {equal readings have no spread} -body {
    lrange [records::statistics {4058 4058 4058}] 1 2
} -result {0.0 0}

test statistics-one {a single reading has no spread} -body {
    records::statistics {1014}
} -returnCodes error -result {records: a spread needs two readings or more}

test statistics-garbled {a reading that is not a count fails} -body {
    records::statistics {1014 10x5 1015}
} -returnCodes error -result {records: reading '10x5' is not a positive count}

test step-known {one count in 4058 is 246.4 ppm} -body {
    format %.1f [records::step_ppm 4058.0]
} -result 246.4

test step-zero {a zero mean fails} -body {
    records::step_ppm 0
} -returnCodes error -result {records: mean reading must be positive}

# 1 kHz: 2^12 periods are 4.096 M cycles at 1 MHz, 40.96 M at 10 MHz
test plan-known {cycles a gate, and what is left out} -body {
    list [records::plan 1e6 0 1000.0] [lindex [records::plan 1e6 11 1000.0] 1] \
        [records::plan 1e6 12 1000.0] [records::plan 1e7 12 1000.0] \
        [lindex [records::plan 1e6 14 1000.0] 1]
} -result {{1000.0 {}} {gate over the budget} {4096000.0 {gate over the budget}}\
    {40960000.0 {count saturates}} {gate over the budget}}

test run-order {outputs come back in the order of the commands} -body {
    lmap output [records::run_all {{echo one} {echo two} {echo three}} 2] {string trim $output}
} -result {one two three}

test run-failure {a command that fails fails the set} -body {
    records::run_all {{echo one} {sh -c {echo broken; exit 3}} {echo three}} 2
} -returnCodes error -match glob -result {records: 1 runs failed, the first (sh -c *):
broken}

cleanupTests
