# Tests of the regulator noise generator
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts sink_noise_tones.tcl]

set root [file join [file dirname [info script]] ..]

# 40 a decade over three decades, the first and last tones inside the band
test tones-band {tone count and band edges} -body {
    set tones [sink_noise_tones::tones]
    list [llength $tones] [expr {[lindex $tones 0 0] > 10.0}] [expr {[lindex $tones end 0] < 10000.0}]
} -result {120 1 1}

# the tones' power equals the density integrated over the band, flicker in closed form
test tones-power {power of the sum against the spectrum} -body {
    set flicker [expr {2.0 * $sink_noise_tones::flicker ** 2 * log(1000.0)}]
    set floor [expr {($sink_noise_tones::floor_readout ** 2 + $sink_noise_tones::floor_ca ** 2) * 9990.0}]
    set rms [sink_noise_tones::rms [sink_noise_tones::tones]]
    format %.3f [expr {$rms ** 2 / ($flicker + $floor)}]
} -result 1.000

test tones-seeded {the same seed gives the same phases} -body {
    expr {[sink_noise_tones::tones] eq [sink_noise_tones::tones]}
} -result 1

test include-current {the committed include is the generator's output} -body {
    set path [makeFile {} sink_noise_tones.spice]
    sink_noise_tones::write $path
    set channel [open $path r]
    set fresh [read $channel]
    close $channel
    set channel [open [file join $root benches sink_noise_tones.spice] r]
    set committed [read $channel]
    close $channel
    removeFile sink_noise_tones.spice
    expr {$fresh eq $committed}
} -result 1

cleanupTests
