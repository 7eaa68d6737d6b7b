# Tests of the datasheet plots' readers and unit conversions
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts plots.tcl]

proc near {a b} { expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))} }

# The weighted fit spreads a 2 % step at 55 nA and leaves +1.392 % there, as in the
# linearity tests; a point above the line must come out positive.
test deviation-outlier {the high point keeps its size and sign} -body {
    set points {{550e-9 99000.0} {275e-9 49500.0} {55e-9 10098.0} {5.5e-9 990.0}}
    set rows [plots::point_deviations $points]
    lassign [lindex $rows 1] current frequency deviation
    list [near $current 55.0] [near $frequency 10.098] [expr {abs($deviation - 1.392) < 0.002}]
} -result {1 1 1}

test deviation-line {points on a line deviate by nothing, in rising current} -body {
    set rows [plots::point_deviations {{550e-9 99500.0} {5.5e-9 1490.0} {55e-9 10400.0} {275e-9 50000.0}}]
    set result {}
    foreach row $rows {
        lappend result [lindex $row 0] [expr {abs([lindex $row 2]) < 1e-9}]
    }
    set result
} -result {5.5 1 55.0 1 275.0 1 550.0 1}

test transfer-units {model curve in nA and kHz, deviation as written} -body {
    lassign [lindex [plots::transfer_rows {{55e-9 10000.0 -0.3}}] 0] current frequency deviation
    list [near $current 55.0] [near $frequency 10.0] $deviation
} -result {1 1 -0.3}

test noise-units {A/sqrt(Hz) to pA/sqrt(Hz)} -body {
    lassign [lindex [plots::noise_rows {{0.1 2.5e-11} {1.0 4e-13}}] 1] frequency density
    list $frequency [near $density 0.4]
} -result {1.0 1}

test noise-negative {a negative noise density fails} -body {
    plots::noise_rows {{0.1 2.5e-11} {1.0 -4e-13}}
} -returnCodes error -match glob -result {plots: noise density*not positive}

test window-time {time from the start in ms, before it negative, outside left out} -body {
    set rows {{10.0e-3 0.5} {10.2e-3 0.54} {10.5e-3 0.55} {10.7e-3 0.551} {12.0e-3 0.55}}
    set result {}
    foreach row [plots::window $rows 10.3e-3 10.1e-3 10.8e-3 1] {
        lassign $row time value
        lappend result [format %.3f $time] $value
    }
    set result
} -result {-0.100 0.54 0.200 0.55 0.400 0.551}

test window-scale {values scaled, here V to mV} -body {
    lassign [lindex [plots::window {{1e-3 0.25 -0.5} {2e-3 0.5 -1.0}} 0 0 1 1e3] 1] time a b
    list [near $time 2.0] [near $a 500.0] [near $b -1000.0]
} -result {1 1 1}

test change-units {recharge as a magnitude in nA, after the change in ms} -body {
    set rows {{0.5e-3 1e-9 1e-9} {1.5e-3 -5e-9 2e-9} {3e-3 4e-12 2e-9}}
    set result {}
    foreach row [plots::change_rows $rows 1e-3] {
        lappend result {*}[lmap value $row {format %.3f $value}]
    }
    set result
} -result {0.500 5.000 2.000 2.000 0.004 2.000}

test read-header {wrdata's vector names are skipped, comments too} -body {
    set path [makeFile " frequency         inoise_spectrum  \n# comment\n 1.0e-2  3.0e-11 \n 1.0e-1  2.0e-11 \n" plots_header.dat]
    plots::read_table $path 2 frequency
} -result {{1.0e-2 3.0e-11} {1.0e-1 2.0e-11}}

test read-missing {a missing data file fails} -body {
    plots::read_table [file join [temporaryDirectory] no_such_file.dat] 2
} -returnCodes error -match glob -result {plots: no data file*}

test read-garbled {a garbled line fails} -body {
    set path [makeFile "time bias1\n1e-3 0.55\n2e-3 0.5x5\n" plots_garbled.dat]
    plots::read_table $path 2 time
} -returnCodes error -match glob -result {plots: unreadable line '2e-3 0.5x5'*}

test read-columns {a short line fails} -body {
    set path [makeFile "1e-3 0.55 0.55\n2e-3 0.55\n" plots_short.dat]
    plots::read_table $path 3
} -returnCodes error -match glob -result {plots: unreadable line '2e-3 0.55'*}

test read-nan {nan fails} -body {
    set path [makeFile "1e-3 0.55\n2e-3 nan\n" plots_nan.dat]
    plots::read_table $path 2
} -returnCodes error -match glob -result {plots: unreadable line*}

test read-header-only {a file of names alone fails} -body {
    set path [makeFile "time bias1\n" plots_empty.dat]
    plots::read_table $path 2 time
} -returnCodes error -match glob -result {plots: only 0 rows*}

test run-missing {a bench that has not run fails} -body {
    plots::run_folder [makeDirectory plots_runs] wake
} -returnCodes error -match glob -result {plots: expected one run of wake*found 0}

test commit-missing {a run without its commit file fails} -body {
    plots::main [makeDirectory plots_nocommit] no_such_file.dat [makeDirectory plots_out]
} -returnCodes error -match glob -result {plots: no commit file*}

test source-extracted {the run names its readout netlist} -body {
    set runs [makeDirectory plots_source]
    file mkdir [file join $runs noise netlists] [file join $runs loops netlists]
    close [open [file join $runs noise netlists readout.spice] w]
    close [open [file join $runs loops netlists readout.schematic.spice] w]
    list [plots::source_of $runs noise] [plots::source_of $runs loops]
} -result {{extracted readout core, other cells from schematics} {every cell from its schematic}}

cleanupTests
