# Sequencer bench and reset test in Icarus, around the channel model
#
# Each run prints its own figures. The saturation and timeout cases each need 2^24 clk
# cycles, so they run as processes of their own beside the others.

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

set bench [file join $out sequencer_tb.vvp]
exec iverilog -g2012 -c $units -o $bench [file join $root rtl sequencer.sv] \
    [file join $root model channel_model.sv] [file join $root tb sequencer_tb.sv] 2>@ stderr

set runs {}
foreach case {reset logic saturation timeout} {
    dict set runs $case [open "|vvp -n $bench +case=$case 2>@1" r]
}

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
