# Mismatch samples for the channel-change runs, from a run of the bias bench
#
# The arriving electrode steps by the difference of the readout and hold regulators'
# offsets, which the bias bench shows as b1 - b2 (WE1 on the readout, WE2 held). We take
# the sample with the largest step up and the one with the largest step down.

namespace eval change_seeds {}
source [file join [file dirname [file normalize [info script]]] figures.tcl]

proc change_seeds::read_sample {path} {
    set values [figures::read_values $path change_seeds]
    foreach name {b1 b2} {
        if {![dict exists $values $name]} {
            error "change_seeds: $name missing in $path"
        }
    }
    return [expr {1000.0 * ([dict get $values b1] - [dict get $values b2])}]
}

# steps in mV by seed, from CORNER_sample_SEED/bias.dat under the folders
proc change_seeds::steps {folders} {
    set steps [dict create]
    set samples {}
    foreach folder $folders {
        set found [glob -nocomplain -directory $folder -type d *_sample_*]
        if {![llength $found]} {
            error "change_seeds: no samples in $folder"
        }
        lappend samples {*}$found
    }
    foreach sample $samples {
        if {![regexp {_sample_([0-9]+)$} $sample -> seed]} continue
        set path [file join $sample bias.dat]
        if {![file readable $path]} {
            error "change_seeds: sample $seed has no bias.dat"
        }
        dict set steps $seed [read_sample $path]
    }
    if {[dict size $steps] < 2} {
        error "change_seeds: fewer than two samples"
    }
    return $steps
}

proc change_seeds::pick {steps} {
    set up {}
    set down {}
    dict for {seed step} $steps {
        if {$up eq "" || $step > [dict get $steps $up]} { set up $seed }
        if {$down eq "" || $step < [dict get $steps $down]} { set down $seed }
    }
    set sum 0.0
    dict for {seed step} $steps { set sum [expr {$sum + $step}] }
    set mean [expr {$sum / [dict size $steps]}]
    set square 0.0
    dict for {seed step} $steps { set square [expr {$square + ($step - $mean) ** 2}] }
    set sigma [expr {sqrt($square / [dict size $steps])}]
    return [list $up [dict get $steps $up] $down [dict get $steps $down] $mean $sigma]
}

if {[info exists argv0] && [file tail $argv0] eq "change_seeds.tcl"} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh scripts/change_seeds.tcl BIAS_RUN_FOLDER ..."
        exit 2
    }
    if {[catch {
        lassign [change_seeds::pick [change_seeds::steps $argv]] \
            up up_step down down_step mean sigma
    } message]} {
        puts stderr $message
        exit 1
    }
    puts stderr [format "step up %.3f mV (seed %d), down %.3f mV (seed %d), mean %.3f mV, sigma %.3f mV" \
        $up_step $up $down_step $down $mean $sigma]
    puts "$up $down"
}
