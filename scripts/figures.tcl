# Bench figures from the raw measurements that a deck prints to NAME.dat
#
# A deck prints "name = value" lines (ngspice's print) into $SIGNOFF_DIR/BENCH.dat, and
# this script turns them into the figures that the specification judges.

namespace eval figures {
    variable design_gain 181.8e9
    variable bias_target 0.55
}

# who names the caller in the error messages
proc figures::read_values {path {who figures}} {
    if {![file readable $path]} {
        error "$who: no measurement file $path"
    }
    set channel [open $path r]
    set values [dict create]
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]
            || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            close $channel
            error "$who: unreadable line '$line' in $path"
        }
        dict set values $name $value
    }
    close $channel
    return $values
}

proc figures::need {values args} {
    set result {}
    foreach name $args {
        if {![dict exists $values $name]} {
            error "figures: measurement $name is missing"
        }
        lappend result [dict get $values $name]
    }
    return $result
}

# the value of largest magnitude, with its sign
proc figures::worst_signed {list} {
    set worst [lindex $list 0]
    foreach value $list {
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}

proc figures::largest {list} {
    set largest [lindex $list 0]
    foreach value $list {
        if {$value > $largest} { set largest $value }
    }
    return $largest
}

proc figures::print {name value} {
    puts "$name = [format %.6g $value]"
}

# bias of each pad against the reference, in mV
proc figures::bias {values} {
    variable bias_target
    set errors {}
    foreach pad {1 2 3} {
        lassign [need $values b$pad] bias
        set error [expr {1000.0 * ($bias - $bias_target)}]
        print bias_we${pad}_mv $error
        lappend errors $error
    }
    print bias_error_mv [worst_signed $errors]
}

# frequency per cell current of each electrode, against the design gain and the mean
proc figures::channel {values} {
    variable design_gain
    set gains {}
    foreach {pad periods resistance} {1 4 1e6 2 4 2e6 3 3 10e6} {
        lassign [need $values fa$pad fb$pad vw$pad] start end voltage
        if {$end <= $start || $voltage <= 0} {
            error "figures: channel $pad has no valid period or current"
        }
        set frequency [expr {$periods / ($end - $start)}]
        set current [expr {$voltage / $resistance}]
        print f_we${pad}_khz [expr {$frequency / 1000.0}]
        print i_we${pad}_na [expr {$current * 1e9}]
        lappend gains [expr {$frequency / $current}]
    }
    set mean [expr {([lindex $gains 0] + [lindex $gains 1] + [lindex $gains 2]) / 3.0}]
    set design {}
    set spread {}
    foreach gain $gains {
        lappend design [expr {100.0 * abs($gain / $design_gain - 1)}]
        lappend spread [expr {100.0 * abs($gain / $mean - 1)}]
    }
    print gain_error_pct [largest $design]
    print mux_error_pct [largest $spread]

    set excursions {}
    foreach change {1 2} {
        lassign [need $values hold_before$change hold_max$change hold_min$change] before high low
        lappend excursions [expr {1000.0 * ($high - $before)}] [expr {1000.0 * ($before - $low)}]
    }
    print hold_excursion_mv [largest $excursions]
}

# wake: the last pad to settle, the first converter period after wake, and when the
# selected electrode's recharge falls below 1 % and 0.1 % of its reading for good
proc figures::wake {values} {
    lassign [need $values wake_at count_at settle1 settle2 settle3 active_a pd_a] \
        wake count settle1 settle2 settle3 active pd
    lassign [need $values reading ratio_end recharge_1pct recharge_01pct] reading ratio below_1pct below_01pct

    # A last fall is only the final one if the recharge ends the run below both levels.
    if {$reading <= 0} {
        error "figures: the selected electrode has no reading at the end"
    }
    if {$ratio >= 1e-3} {
        error "figures: recharge is still [format %.3g [expr {100.0 * $ratio}]] % of reading at the end"
    }
    if {$below_1pct < $wake || $below_01pct < $wake} {
        error "figures: recharge falls below its level before the wake"
    }

    set settled [largest [list $settle1 $settle2 $settle3]]
    print bias_settle_us [expr {1e6 * ($settled - $wake)}]
    print count_start_us [expr {1e6 * ($count - $wake)}]
    print active_current_ua [expr {1e6 * $active}]
    print pd_current_na [expr {1e9 * $pd}]
    print recharge_1pct_us [expr {1e6 * ($below_1pct - $wake)}]
    print recharge_01pct_us [expr {1e6 * ($below_01pct - $wake)}]
}

# settle after a channel change to 0.1 % of reading, the step the electrode took, and how
# far the held pads WE1 and WE3 moved
proc figures::channel_change {values} {
    lassign [need $values change_at cell_before cell_final ratio_end settled] \
        change before final ratio settled

    # The held pads are printed before the settle check, so that a short run that ends
    # before the arriving electrode has settled still gives them.
    lassign [need $values hold1_close] close
    if {$close < $change} {
        error "figures: WE1's hold switch closes before the change"
    }
    set held {}
    foreach pad {1 3} {
        lappend held $pad {*}[need $values layer${pad}_before layer${pad}_max layer${pad}_min bias${pad}_max]
    }
    foreach {pad layer_before high low bias} $held {
        set moves [list [expr {1e6 * ($high - $layer_before)}] [expr {1e6 * ($layer_before - $low)}]]
        print held_layer_we${pad}_uv [largest $moves]
        print held_bias_we${pad}_mv [expr {1000.0 * $bias}]
    }

    if {$ratio >= 1e-3} {
        error "figures: recharge is still [format %.3g [expr {100.0 * $ratio}]] % of reading at the end"
    }
    if {$settled < $change} {
        error "figures: settle point before the change"
    }
    print change_settle_us [expr {1e6 * ($settled - $change)}]
    print change_step_mv [expr {1000.0 * ($final - $before)}]
}

# distance of each regulator's output from its swing limits, 0.3 V from either rail
proc figures::ota_margin {values} {
    lassign [need $values supply gate_readout gate_hold] supply readout hold
    set margins {}
    foreach {name gate} [list readout $readout hold $hold] {
        set low [expr {1000.0 * ($gate - 0.3)}]
        set high [expr {1000.0 * ($supply - 0.3 - $gate)}]
        print ${name}_margin_mv [expr {$low < $high ? $low : $high}]
        lappend margins [expr {-$low}] [expr {-$high}]
    }
    print ota_margin_mv [expr {-[largest $margins]}]
}

# largest move of any pad against RE over 10 ms, with the shifters in either state
proc figures::powerup {values} {
    set moves {}
    foreach state {1 0} {
        foreach pad {1 2 3} {
            lassign [need $values start_${state}_$pad high_${state}_$pad low_${state}_$pad] \
                start high low
            lappend moves [expr {1000.0 * ($high - $start)}] [expr {1000.0 * ($start - $low)}]
        }
    }
    print powerup_pad_mv [largest $moves]
}

# mean converter reading against the mean cell current over the same window, with the
# double layer's own share of the difference, and how far the pass and the sink detector
# were driven toward cut-off
proc figures::sink_noise {values} {
    variable design_gain
    lassign [need $values first last periods vcell rwork demand_mean demand_rms] \
        first last periods voltage resistance demand demand_rms
    lassign [need $values floor_readout floor_ca flicker_readout] floor_readout floor_ca flicker
    if {$last <= $first || $periods < 1 || $voltage <= 0 || $resistance <= 0} {
        error "figures: sink_noise has no valid window or cell current"
    }
    set frequency [expr {$periods / ($last - $first)}]
    set cell [expr {$voltage / $resistance}]
    set error [expr {100.0 * ($frequency / $design_gain / $cell - 1)}]
    set share [expr {100.0 * $demand / $cell}]
    print reading_error_pct $error
    print cell_na [expr {1e9 * $cell}]
    print double_layer_pct $share
    print residual_pct [expr {$error - $share}]
    print demand_rms_na [expr {1e9 * $demand_rms}]
    print window_ms [expr {1000.0 * ($last - $first)}]
    print floor_readout_nv [expr {1e9 * $floor_readout}]
    print floor_ca_nv [expr {1e9 * $floor_ca}]
    print flicker_readout_uv [expr {1e6 * $flicker}]

    lassign [need $values pass_vsg_rest pass_vsg_min detector_vsg_min] rest pass detector
    print pass_vsg_rest_mv [expr {1000.0 * $rest}]
    print pass_vsg_min_mv [expr {1000.0 * $pass}]
    print detector_vsg_min_mv [expr {1000.0 * $detector}]
}

# The injected noise's effect on the mean reading in each sink state: the noisy run's
# reading against that of the control run without noise, in % of the control's. Each run
# prints its own sink and noise settings, so the files can come in any order.
proc figures::noise_effect {paths} {
    set frequencies [dict create]
    foreach path $paths {
        set values [read_values $path]
        lassign [need $values first last periods sink_on noise_on] first last periods sink noise
        if {$last <= $first || $periods < 1} {
            error "figures: $path has no valid window"
        }
        set key [list [expr {$sink != 0}] [expr {$noise != 0}]]
        if {[dict exists $frequencies $key]} {
            error "figures: two runs with sink $sink and noise $noise"
        }
        dict set frequencies $key [expr {$periods / ($last - $first)}]
    }

    set effects {}
    foreach sink {0 1} {
        set noisy [dict exists $frequencies [list $sink 1]]
        set quiet [dict exists $frequencies [list $sink 0]]
        if {!$noisy && !$quiet} continue
        if {!$noisy || !$quiet} {
            error "figures: sink $sink has no [expr {$noisy ? {control run} : {noisy run}}]"
        }
        set ratio [expr {[dict get $frequencies [list $sink 1]] / [dict get $frequencies [list $sink 0]]}]
        lappend effects $sink [expr {100.0 * ($ratio - 1)}]
    }
    if {$effects eq {}} {
        error "figures: no sink_noise runs"
    }
    foreach {sink effect} $effects {
        print noise_effect_sink${sink}_pct $effect
    }
}

proc figures::main {bench path} {
    set values [read_values $path]
    switch -- $bench {
        bias    { bias $values }
        channel { channel $values }
        wake    { wake $values }
        channel_change { channel_change $values }
        ota_margin { ota_margin $values }
        powerup { powerup $values }
        sink_noise { sink_noise $values }
        default { error "figures: no bench $bench" }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "figures.tcl"} {
    if {[lindex $argv 0] eq "noise_effect"} {
        if {[catch {figures::noise_effect [lrange $argv 1 end]} message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/figures.tcl BENCH ?measurement file?"
        puts stderr "       tclsh scripts/figures.tcl noise_effect SINK_NOISE_FILE..."
        exit 2
    }
    set bench [lindex $argv 0]
    if {[llength $argv] == 2} {
        set path [lindex $argv 1]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) $bench.dat]
    } else {
        puts stderr "figures: no measurement file and no SIGNOFF_DIR"
        exit 2
    }
    if {[catch {figures::main $bench $path} message]} {
        puts stderr $message
        exit 1
    }
}
