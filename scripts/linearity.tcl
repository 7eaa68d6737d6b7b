# Converter linearity: weighted straight-line fit of frequency against cell current
#
# The fit minimises the relative residual, so each point is weighted by 1/f^2. With
# the dead time bending the top of the curve, an unweighted fit would put almost all
# of the error on the low currents.

namespace eval linearity {}

# Reads "current_A frequency_Hz" lines; anything else is an error.
proc linearity::read_points {path} {
    if {![file readable $path]} {
        error "linearity: no data file $path"
    }
    set channel [open $path r]
    set points {}
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2
            || ![string is double -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "linearity: unreadable line '$line' in $path"
        }
        lappend points $line
    }
    close $channel
    return $points
}

# Returns {offset slope worst_pct} of the 1/f^2-weighted least-squares line.
proc linearity::fit {points} {
    if {[llength $points] < 3} {
        error "linearity: need at least three points, got [llength $points]"
    }
    set sw 0.0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point current frequency
        if {$current <= 0 || $frequency <= 0} {
            error "linearity: current and frequency must be positive: $point"
        }
        set weight [expr {1.0 / ($frequency * $frequency)}]
        set sw  [expr {$sw + $weight}]
        set sx  [expr {$sx + $weight * $current}]
        set sy  [expr {$sy + $weight * $frequency}]
        set sxx [expr {$sxx + $weight * $current * $current}]
        set sxy [expr {$sxy + $weight * $current * $frequency}]
    }
    set determinant [expr {$sw * $sxx - $sx * $sx}]
    if {$determinant == 0} {
        error "linearity: currents do not spread"
    }
    set slope  [expr {($sw * $sxy - $sx * $sy) / $determinant}]
    set offset [expr {($sy - $slope * $sx) / $sw}]

    set worst 0.0
    foreach point $points {
        lassign $point current frequency
        set deviation [expr {abs($frequency - $offset - $slope * $current) / $frequency}]
        if {$deviation > $worst} { set worst $deviation }
    }
    return [list $offset $slope [expr {100.0 * $worst}]]
}

proc linearity::label {current} {
    set nano [expr {$current * 1e9}]
    set rounded [format %.1f $nano]
    if {[regsub {\.0$} $rounded {} rounded]} {
        return "f_${rounded}n_khz"
    }
    return "f_[string map {. n} $rounded]_khz"
}

proc linearity::main {path} {
    set points [fit_input $path]
    lassign [fit $points] offset slope worst
    foreach point [lsort -real -decreasing -index 0 $points] {
        lassign $point current frequency
        puts "[label $current] = [format %.4f [expr {$frequency / 1000.0}]]"
    }
    puts "fit_slope_hz_per_na = [format %.4f [expr {$slope * 1e-9}]]"
    puts "linearity_pct = [format %.4f $worst]"
}

proc linearity::fit_input {path} {
    set points [read_points $path]
    if {[llength $points] != 4} {
        error "linearity: expected the four test currents in $path, got [llength $points]"
    }
    return $points
}

if {[info exists argv0] && [file tail $argv0] eq "linearity.tcl"} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh scripts/linearity.tcl ?data file?"
        exit 2
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) linearity.dat]
    } else {
        puts stderr "linearity: no data file and no SIGNOFF_DIR"
        exit 2
    }
    if {[catch {linearity::main $path} message]} {
        puts stderr $message
        exit 1
    }
}
