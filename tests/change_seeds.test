# Tests of the channel-change sample picker
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts change_seeds.tcl]

set cases [file join [file dirname [info script]] cases]

# steps +2.2, -3.0 and +0.1 mV: up is seed 1, down is seed 2
test seeds-known {largest step either way, with its sign} -body {
    lassign [change_seeds::pick [change_seeds::steps [list [file join $cases seeds]]]] \
        up up_step down down_step
    list $up [format %.1f $up_step] $down [format %.1f $down_step]
} -result {1 2.2 2 -3.0}

test seeds-order {unequal steps in either order give the same pick} -body {
    list [lrange [change_seeds::pick {4 1.5 7 -0.5 9 0.2}] 0 0] \
        [lrange [change_seeds::pick {9 0.2 7 -0.5 4 1.5}] 0 0] \
        [lindex [change_seeds::pick {4 1.5 7 -0.5 9 0.2}] 2] \
        [lindex [change_seeds::pick {9 0.2 7 -0.5 4 1.5}] 2]
} -result {4 4 7 7}

test seeds-sigma {mean and sigma of the steps} -body {
    lassign [change_seeds::pick {1 1.0 2 -1.0 3 3.0 4 1.0}] up us down ds mean sigma
    list [format %.3f $mean] [format %.3f $sigma]
} -result {1.000 1.414}

test seeds-missing {a folder with no samples fails} -body {
    change_seeds::steps [list [file join $cases no_such_folder]]
} -returnCodes error -match glob -result {change_seeds: no samples in*}

test seeds-one {a single sample is not enough to pick from} -body {
    change_seeds::pick [change_seeds::steps [list [file join $cases seeds_one]]]
} -returnCodes error -match glob -result {change_seeds: fewer than two samples*}

test seeds-garbled {a garbled sample fails} -body {
    change_seeds::steps [list [file join $cases seeds_garbled]]
} -returnCodes error -match glob -result {change_seeds: unreadable line*}

cleanupTests
