# Tests of the loop-gain margins
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts loopgain.tcl]

set cases [file join [file dirname [info script]] cases]
set pi [expr {acos(-1)}]

# Return ratio with an exact 45 degree margin: an integrator crossing at fc, with a
# second pole at fc. |T(fc)| = sqrt(2)/sqrt(2) = 1 and the phase is -90 - 45 degrees.
proc ratio_45 {frequency fc} {
    set x [expr {$frequency / $fc}]
    # sqrt(2) / (j x (1 + j x)) = sqrt(2) / (-x^2 + j x)
    loopgain::cdiv [list [expr {sqrt(2)}] 0.0] [list [expr {-$x * $x}] $x]
}

# Writes a loop file; the forward side loads the return side by a, so that
# tv = (1 + a) T + a and ti = (1 + (1 + a) T)/a for the return ratio T.
proc write_loop {path a {sign 1}} {
    set channel [open $path w]
    puts $channel "frequency tv_re tv_im ti_re ti_im"
    for {set k 0} {$k <= 120} {incr k} {
        set frequency [expr {10.0 ** (-1 + $k * 0.05)}]
        lassign [ratio_45 $frequency 1000.0] tr ti
        set tr [expr {$sign * $tr}]; set ti [expr {$sign * $ti}]
        set gr [expr {(1 + $a) * $tr}]; set gi [expr {(1 + $a) * $ti}]
        puts $channel [format "%.10e %.10e %.10e %.10e %.10e" $frequency \
            [expr {$gr + $a}] $gi [expr {(1 + $gr) / $a}] [expr {$gi / $a}]]
    }
    close $channel
}

test margin-ideal {45 degrees at 1 kHz from a voltage-driven loop} -body {
    set directory [makeDirectory ideal]
    write_loop [file join $directory loop_ideal.dat] 1e-9
    lassign [loopgain::margins [loopgain::return_ratio \
        [loopgain::read_loop [file join $directory loop_ideal.dat]]]] fc pm gm
    list [expr {abs($fc / 1000.0 - 1) < 0.02}] [expr {abs($pm - 45.0) < 0.5}]
} -result {1 1}

test margin-loaded {Middlebrook's combination removes a heavy forward load} -body {
    set directory [makeDirectory loaded]
    write_loop [file join $directory loop_loaded.dat] 1.0
    lassign [loopgain::margins [loopgain::return_ratio \
        [loopgain::read_loop [file join $directory loop_loaded.dat]]]] fc pm gm
    list [expr {abs($fc / 1000.0 - 1) < 0.02}] [expr {abs($pm - 45.0) < 0.5}]
} -result {1 1}

test margin-positive {a loop of the wrong sign fails} -body {
    set directory [makeDirectory positive]
    write_loop [file join $directory loop_positive.dat] 1e-9 -1
    loopgain::margins [loopgain::return_ratio \
        [loopgain::read_loop [file join $directory loop_positive.dat]]]
} -returnCodes error -match glob -result {loopgain: phase*not a negative loop}

test margin-least {the least margin of two loops, in either order} -body {
    set directory [makeDirectory two]
    write_loop [file join $directory loop_a.dat] 1e-9
    set channel [open [file join $directory loop_b.dat] w]
    puts $channel "frequency tv_re tv_im ti_re ti_im"
    for {set k 0} {$k <= 120} {incr k} {
        set frequency [expr {10.0 ** (-1 + $k * 0.05)}]
        # integrator alone: 90 degrees at 1 kHz
        lassign [loopgain::cdiv {1000.0 0.0} [list 0.0 $frequency]] tr ti
        puts $channel [format "%.10e %.10e %.10e 1e12 0" $frequency $tr $ti]
    }
    close $channel
    set output [exec [info nameofexecutable] [file join [file dirname [info script]] .. scripts loopgain.tcl] $directory]
    list [regexp {phase_margin_deg = 4[45]\.\d+} $output] [regexp {pm_b_deg = 9\d\.\d+} $output] \
        [regexp {loops_measured = 2} $output]
} -result {1 1 1}

test read-missing {no loop files fails} -body {
    loopgain::main [makeDirectory empty]
} -returnCodes error -match glob -result {loopgain: no loop_*.dat*}

test read-garbled {a garbled line fails} -body {
    loopgain::read_loop [file join $cases loop_garbled.dat]
} -returnCodes error -match glob -result {loopgain: unreadable line*}

cleanupTests
