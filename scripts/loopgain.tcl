# Loop gain by Tian's method from a voltage and a current injection
#
# Each data file holds one broken loop: frequency, then the voltage-injection ratio
# tv = -v(return)/v(forward) and the current-injection ratio ti = i(return)/i(forward),
# each as real and imaginary parts. Middlebrook's combination gives the return ratio
# T = (tv ti - 1)/(tv + ti + 2), which is positive at low frequency in a negative loop.

namespace eval loopgain {}

proc loopgain::read_loop {path} {
    if {![file readable $path]} {
        error "loopgain: no data file $path"
    }
    set channel [open $path r]
    set rows {}
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string match {frequency*} $line]} continue
        if {[llength $line] != 5} {
            close $channel
            error "loopgain: unreadable line '$line' in $path"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                close $channel
                error "loopgain: unreadable line '$line' in $path"
            }
        }
        lappend rows $line
    }
    close $channel
    if {[llength $rows] < 10} {
        error "loopgain: only [llength $rows] points in $path"
    }
    return $rows
}

# complex helpers on {re im} pairs
proc loopgain::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loopgain::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Returns rows of {frequency magnitude_db phase_deg}, phase unwrapped from the first point.
proc loopgain::return_ratio {rows} {
    set result {}
    set previous {}
    set turns 0.0
    foreach row $rows {
        lassign $row frequency tvr tvi tir tii
        set tv [list $tvr $tvi]
        set ti [list $tir $tii]
        lassign [cmul $tv $ti] pr pi
        set numerator [list [expr {$pr - 1.0}] $pi]
        set denominator [list [expr {$tvr + $tir + 2.0}] [expr {$tvi + $tii}]]
        lassign [cdiv $numerator $denominator] tr ti_
        set magnitude [expr {hypot($tr, $ti_)}]
        if {$magnitude == 0} {
            error "loopgain: zero loop gain at $frequency Hz"
        }
        set phase [expr {atan2($ti_, $tr) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            set step [expr {$phase + $turns - $previous}]
            if {$step > 180} { set turns [expr {$turns - 360.0}] }
            if {$step < -180} { set turns [expr {$turns + 360.0}] }
        }
        set phase [expr {$phase + $turns}]
        set previous $phase
        lappend result [list $frequency [expr {20.0 * log10($magnitude)}] $phase]
    }
    return $result
}

# Returns {crossover_hz phase_margin_deg gain_margin_db}. The margin is the worst over
# every unity crossing. The gain margin is the least distance from 0 dB wherever the
# phase passes -180 degrees below the last crossing (conditional stability), or
# 999 where it never does.
proc loopgain::margins {response} {
    set first [lindex $response 0]
    if {[lindex $first 1] <= 0} {
        error "loopgain: loop gain is below 1 at the lowest frequency"
    }
    if {[lindex $first 2] < -135 || [lindex $first 2] > 45} {
        error "loopgain: phase [lindex $first 2] at the lowest frequency, not a negative loop"
    }

    set crossover ""
    set margin ""
    set last_crossing ""
    for {set k 1} {$k < [llength $response]} {incr k} {
        lassign [lindex $response [expr {$k - 1}]] f0 g0 p0
        lassign [lindex $response $k] f1 g1 p1
        if {($g0 >= 0) != ($g1 >= 0)} {
            set share [expr {$g0 / ($g0 - $g1)}]
            set frequency [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            set this [expr {180.0 + $phase}]
            if {$margin eq "" || $this < $margin} {
                set margin $this
                set crossover $frequency
            }
            set last_crossing $k
        }
    }
    if {$margin eq ""} {
        error "loopgain: no unity crossing in the swept range"
    }

    set gain_margin 999.0
    for {set k 1} {$k < $last_crossing} {incr k} {
        lassign [lindex $response [expr {$k - 1}]] f0 g0 p0
        lassign [lindex $response $k] f1 g1 p1
        if {($p0 > -180) != ($p1 > -180)} {
            set share [expr {($p0 + 180.0) / ($p0 - $p1)}]
            set gain [expr {$g0 + $share * ($g1 - $g0)}]
            if {abs($gain) < $gain_margin} { set gain_margin [expr {abs($gain)}] }
        }
    }
    return [list $crossover $margin $gain_margin]
}

proc loopgain::main {directory} {
    set files [lsort [glob -nocomplain -directory $directory loop_*.dat]]
    if {[llength $files] == 0} {
        error "loopgain: no loop_*.dat in $directory"
    }
    set least ""
    set least_gain ""
    foreach path $files {
        set name [string range [file rootname [file tail $path]] 5 end]
        lassign [margins [return_ratio [read_loop $path]]] crossover margin gain_margin
        puts "crossover_${name}_khz = [format %.4g [expr {$crossover / 1000.0}]]"
        puts "pm_${name}_deg = [format %.2f $margin]"
        puts "gm_low_${name}_db = [format %.2f $gain_margin]"
        if {$least eq "" || $margin < $least} { set least $margin }
        if {$least_gain eq "" || $gain_margin < $least_gain} { set least_gain $gain_margin }
    }
    puts "loops_measured = [llength $files]"
    puts "gain_margin_low_db = [format %.2f $least_gain]"
    puts "phase_margin_deg = [format %.2f $least]"
}

if {[info exists argv0] && [file tail $argv0] eq "loopgain.tcl"} {
    if {[llength $argv] == 1} {
        set directory [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set directory $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh scripts/loopgain.tcl ?directory?"
        exit 2
    }
    if {[catch {loopgain::main $directory} message]} {
        puts stderr $message
        exit 1
    }
}
