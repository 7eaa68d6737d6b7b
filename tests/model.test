# Tests of the model bench's parameter arithmetic
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. model bench.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# S = cint vth = 5.5 pC and td = 50 ns: 100.05 us at 55 nA and 10.05 us at 550 nA
test converter-known {ramp charge and dead time from two periods} -body {
    lassign [model::converter 55e-9 100.05e-6 550e-9 10.05e-6] charge dead
    list [near $charge 5.5e-12 1e-18] [near $dead 50e-9 1e-13]
} -result {1 1}

test converter-order {the two currents in either order} -body {
    set forward [model::converter 55e-9 100.05e-6 550e-9 10.05e-6]
    set backward [model::converter 550e-9 10.05e-6 55e-9 100.05e-6]
    list [near [lindex $forward 0] [lindex $backward 0] 1e-20] \
        [near [lindex $forward 1] [lindex $backward 1] 1e-15]
} -result {1 1}

# a period that rises with current is a swapped measurement, not a converter
test converter-swapped {periods swapped against their currents fail} -body {
    model::converter 55e-9 10.05e-6 550e-9 100.05e-6
} -returnCodes error -match glob -result {*does not fall*}

test converter-same-current {one current twice fails} -body {
    model::converter 55e-9 100e-6 55e-9 100e-6
} -returnCodes error -match glob -result {*two distinct*}

test converter-garbled {a zero period fails} -body {
    model::converter 55e-9 0 550e-9 10e-6
} -returnCodes error -match glob -result {*positive*}

# 56.1 nA out for 55 nA in, 1.1 nA of it leakage: k = 1.0
test mirror-known {gain and leakage} -body {
    lassign [model::mirror 55e-9 56.1e-9 1.1e-9] gain leak
    list [near $gain 1.0 1e-9] [near $leak 1.1e-9 1e-18]
} -result {1 1}

test mirror-sign {a leakage that flows back keeps its sign} -body {
    lassign [model::mirror 55e-9 54.0e-9 -1.0e-9] gain leak
    list [near $gain 1.0 1e-9] [near $leak -1.0e-9 1e-18]
} -result {1 1}

test error-both-sides {model above and below the transistors} -body {
    list [near [model::error_pct 10.2e3 10e3] 2.0 1e-9] \
        [near [model::error_pct 9.8e3 10e3] 2.0 1e-9]
} -result {1 1}

test error-garbled {a zero frequency fails} -body {
    model::error_pct 0 10e3
} -returnCodes error -match glob -result {*positive*}

test frequency-read {the model's frequency line} -body {
    model::model_frequency "compiling\nf_model_hz = 9.952320900e+04\ndone"
} -result 9.952320900e+04

test frequency-missing {no frequency line fails} -body {
    model::model_frequency "model_tb: fewer than five converter periods in 100 s"
} -returnCodes error -match glob -result {*no frequency*}

test frequency-garbled {a frequency that is no number fails} -body {
    model::model_frequency "f_model_hz = nan"
} -returnCodes error -match glob -result {*no frequency*}

cleanupTests
