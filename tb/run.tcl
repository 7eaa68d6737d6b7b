# Sequencer bench and reset test in Icarus, around the channel model
#
# Each run prints its own checks and failures. The saturation and timeout cases each need
# 2^24 clk cycles, so they run as processes of their own beside the others.

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)]} {
    set out $env(SIGNOFF_DIR)
} else {
    set out [file join $root build tb]
}
file mkdir $out

# the sequencer carries no time unit of its own
set units [file join $out timescale.f]
set channel [open $units w]
puts $channel "+timescale+1ns/1ps"
close $channel

set sources [list [file join $root rtl sequencer.sv] [file join $root model channel_model.sv]]
foreach bench {sequencer_tb sequencer_reset_tb} {
    exec iverilog -g2012 -c $units -o [file join $out $bench.vvp] {*}$sources \
        [file join $root tb $bench.sv] 2>@ stderr
}

set runs {}
foreach case {logic saturation timeout} {
    dict set runs $case [open "|vvp -n [file join $out sequencer_tb.vvp] +case=$case 2>@1" r]
}
dict set runs reset [open "|vvp -n [file join $out sequencer_reset_tb.vvp] 2>@1" r]

set status 0
dict for {name pipe} $runs {
    set text [read $pipe]
    if {[catch {close $pipe} message]} {
        puts "sequencer bench: run $name failed: $message"
        set status 1
    }
    foreach line [split [string trimright $text] \n] {
        if {![string match {*$finish called*} $line]} {
            puts $line
        }
    }
}
exit $status
