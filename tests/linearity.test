# Tests of the converter linearity fit
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts linearity.tcl]

set cases [file join [file dirname [info script]] cases]

# f = 1/(cint vref / I + td) with td = 100 ns and 100 kHz full scale: the weighted fit
# leaves 0.43 % of reading, the figure of the linearity budget.
test fit-dead-time {known answer from the dead-time law} -body {
    lassign [linearity::fit [linearity::read_points [file join $cases linearity_dead_time.dat]]] \
        offset slope worst
    expr {abs($worst - 0.430) < 0.005}
} -result 1

test fit-exact-line {offset and slope of an exact line, signs kept} -body {
    set points {{550e-9 99500.0} {275e-9 50000.0} {55e-9 10400.0} {5.5e-9 1490.0}}
    lassign [linearity::fit $points] offset slope worst
    list [expr {abs($offset - 500.0) < 1e-6}] [expr {abs($slope / 1.8e11 - 1) < 1e-9}] \
        [expr {$worst < 1e-9}]
} -result {1 1 1}

test fit-order {the worst point is found in either order} -body {
    set points {{550e-9 99009.9} {275e-9 49751.2} {55e-9 9990.01} {5.5e-9 999.900}}
    set forward [lindex [linearity::fit $points] 2]
    set backward [lindex [linearity::fit [lreverse $points]] 2]
    expr {abs($forward - $backward) < 1e-9 && $forward > 0.4}
} -result 1

# The weighted fit spreads a 2 % step at 55 nA: 1.392 % is left there (numpy lstsq).
test fit-outlier {a high point dominates, low or high in the list} -body {
    set line {{550e-9 99000.0} {275e-9 49500.0} {55e-9 9900.0} {5.5e-9 990.0}}
    set high [lreplace $line 2 2 {55e-9 10098.0}]
    set forward [lindex [linearity::fit $high] 2]
    set backward [lindex [linearity::fit [lreverse $high]] 2]
    list [expr {abs($forward - 1.392) < 0.002}] [expr {abs($forward - $backward) < 1e-9}]
} -result {1 1}

test read-missing {a missing data file fails} -body {
    linearity::fit_input [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {linearity: no data file*}

test read-garbled {a garbled line fails} -body {
    linearity::fit_input [file join $cases linearity_garbled.dat]
} -returnCodes error -match glob -result {linearity: unreadable line*}

test read-short {three points are not the four test currents} -body {
    linearity::fit_input [file join $cases linearity_short.dat]
} -returnCodes error -match glob -result {linearity: expected the four test currents*}

test fit-negative {a negative frequency fails} -body {
    linearity::fit {{550e-9 -99000.0} {275e-9 49500.0} {55e-9 9900.0} {5.5e-9 990.0}}
} -returnCodes error -match glob -result {linearity: current and frequency must be positive*}

cleanupTests
