# Model bench: block simulations of the mirror and the converter give the model's
# parameters at the corner signoff runs, then the model and the transistor channel are
# compared on frequency at 55 nA (WE1 at 10 MOhm).

source [file join [file dirname [info script]] .. scripts figures.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rwork 10e6
}

# Two periods T = S / I + td give the ramp's charge S = cint vth and the dead time.
proc model::converter {current_low period_low current_high period_high} {
    if {$current_low <= 0 || $current_high <= 0 || $current_low == $current_high} {
        error "model: the converter needs two distinct positive currents"
    }
    if {$period_low <= 0 || $period_high <= 0} {
        error "model: converter periods must be positive"
    }
    set charge [expr {($period_low - $period_high) / (1.0 / $current_low - 1.0 / $current_high)}]
    set dead [expr {$period_high - $charge / $current_high}]
    if {$charge <= 0} {
        error "model: the converter's period does not fall with current"
    }
    return [list $charge $dead]
}

# mirror output k I + i_leak from the output at 55 nA and at no input
proc model::mirror {current out_at_current out_at_zero} {
    if {$current <= 0} {
        error "model: the mirror needs a positive input current"
    }
    return [list [expr {($out_at_current - $out_at_zero) / $current}] $out_at_zero]
}

proc model::error_pct {f_model f_channel} {
    if {$f_channel <= 0 || $f_model <= 0} {
        error "model: frequencies must be positive"
    }
    return [expr {100.0 * abs($f_model / $f_channel - 1.0)}]
}

# The model's frequency line "f_model_hz = X" from the Icarus log
proc model::model_frequency {log} {
    if {![regexp {(?n)^f_model_hz = ([0-9.]+(?:[eE][-+]?[0-9]+)?)$} $log -> frequency]} {
        error "model: no frequency in the model's output"
    }
    return $frequency
}

# a deck from the project's decks, with the corner's header and netlist in front, and
# parameters that the bench has measured
proc model::deck {name {parameters {}}} {
    variable root
    global env
    set channel [open [file join $root benches model $name.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    set path [file join $env(SIGNOFF_DIR) $name.sp]
    set out [open $path w]
    puts $out [lindex $lines 0]
    puts $out ".include $env(SIGNOFF_HEADER)"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    dict for {parameter value} $parameters {
        puts $out ".param $parameter=$value"
    }
    puts -nonewline $out $body
    close $out
    return $path
}

proc model::spice {name {parameters {}}} {
    global env
    set deck [deck $name $parameters]
    file delete -force [file join $env(SIGNOFF_DIR) $name.dat]
    if {[catch {exec ngspice -b $deck >& [file join $env(SIGNOFF_DIR) $name.log]}]} {
        error "model: ngspice failed on $name, see $name.log"
    }
    set log [open [file join $env(SIGNOFF_DIR) $name.log] r]
    set text [read $log]
    close $log
    if {[regexp -nocase {(?n)^.*(error|timestep too small|failed).*$} $text line]} {
        error "model: $name: $line"
    }
    return [figures::read_values [file join $env(SIGNOFF_DIR) $name.dat] model]
}

# ngspice reads the kit's compact models from .spiceinit in the run folder
proc model::init_spice {folder} {
    global env
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "set ng_nomodcheck"
    puts $out "set numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $out "osdi [file join $osdi $model.osdi]"
    }
    close $out
}

proc model::main {} {
    variable root
    variable rwork
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "model: $name is not set; the bench runs under signoff"
        }
    }
    init_spice $env(SIGNOFF_DIR)
    cd $env(SIGNOFF_DIR)

    # mirror: gain and leakage at half the ramp, and its output capacitance
    lassign [figures::need [spice mirror] i_out_55n i_out_0 c_out] out_55n out_0 c_mirror
    lassign [mirror 55e-9 $out_55n $out_0] gain leak

    # converter: the ramp's charge and dead time from two currents, the trip point
    set ifc [spice ifc]
    lassign [figures::need $ifc period_55n period_550n trip_55n] period_low period_high trip
    lassign [converter 55e-9 $period_low 550e-9 $period_high] charge dead
    set cint [expr {$charge / $trip + $c_mirror}]

    # transistors, then the model, at 55 nA
    set window [expr {10e-6 + 2.0 * 3.2 * $period_low}]
    lassign [figures::need [spice channel [dict create tstop $window]] f_channel] f_channel
    set vvp [file join $env(SIGNOFF_DIR) model.vvp]
    exec iverilog -g2012 -o $vvp [file join $root model channel_model.sv] \
        [file join $root tb model_tb.sv]
    set log [exec vvp -n $vvp +k=$gain +i_leak=$leak +cint=$cint +vth=$trip \
        +td=$dead +rw1=$rwork]
    set f_model [model_frequency $log]

    figures::print k $gain
    figures::print i_leak_pa [expr {1e12 * $leak}]
    figures::print cint_pf [expr {1e12 * $cint}]
    figures::print c_mirror_ff [expr {1e15 * $c_mirror}]
    figures::print vth_mv [expr {1e3 * $trip}]
    figures::print td_ns [expr {1e9 * $dead}]
    figures::print f_channel_khz [expr {1e-3 * $f_channel}]
    figures::print f_model_khz [expr {1e-3 * $f_model}]
    figures::print model_error_pct [error_pct $f_model $f_channel]
}

if {[info exists argv0] && [file tail $argv0] eq "bench.tcl"} {
    if {[catch {model::main} message]} {
        puts stderr $message
        exit 1
    }
}
