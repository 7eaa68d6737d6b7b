# Sequencer bench and reset test in Icarus, around the channel model
#
# Each case runs in a vvp run of its own and prints its own figures. The saturation and
# timeout cases each need 2^24 clk cycles, about two minutes each.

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
exec iverilog -g2012 -c $units -I [file join $root tb] -o $bench \
    [file join $root rtl sequencer.sv] [file join $root model channel_model.sv] \
    [file join $root tb sequencer_tb.sv] 2>@ stderr

# one run after another, since signoff runs other benches beside this one
set status 0
foreach case {reset logic saturation timeout} {
    set pipe [open "|vvp -n $bench +case=$case 2>@1" r]
    set text [read $pipe]
    if {[catch {close $pipe} message]} {
        puts "sequencer bench: run $case failed: $message"
        set status 1
    }
    foreach line [split [string trimright $text] \n] {
        if {![string match {*$finish called*} $line]} {
            puts $line
        }
    }
}
exit $status
