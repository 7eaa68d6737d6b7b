# Tests of the bench figures
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts figures.tcl]

set cases [file join [file dirname [info script]] cases]

proc run_figures {bench path} {
    exec [info nameofexecutable] \
        [file join [file dirname [info script]] .. scripts figures.tcl] $bench $path
}

proc figure {output name} {
    if {![regexp "(?n)^$name = (\\S+)$" $output -> value]} {
        error "no $name in output"
    }
    return $value
}

test worst-signed {the largest magnitude keeps its sign, in either order} -body {
    list [figures::worst_signed {1.0 -3.0 2.0}] [figures::worst_signed {2.0 -3.0 1.0}] \
        [figures::worst_signed {-1.0 3.0 -2.0}]
} -result {-3.0 -3.0 3.0}

test largest {largest of unequal values, in either order} -body {
    list [figures::largest {0.2 0.9 0.5}] [figures::largest {0.9 0.5 0.2}] [figures::largest {0.5 0.2 0.9}]
} -result {0.9 0.9 0.9}

# pads at 0.5512, 0.5478 and 0.5531 V: errors 1.2, -2.2 and 3.1 mV
test bias-known {signed worst pad of the bias bench} -body {
    set output [run_figures bias [file join $cases figures_bias.dat]]
    list [figure $output bias_we2_mv] [figure $output bias_error_mv]
} -result {-2.2 3.1}

# 4 periods in 40 and 80 us at 550 and 275 nA give 181.82 Hz/nA. WE3 runs 3 periods at
# 10.1 kHz at 55 nA, 183.64 Hz/nA: 1.010 % above the design gain and 0.664 % above the mean.
test channel-known {gain and spread of the channel bench} -body {
    set output [run_figures channel [file join $cases figures_channel.dat]]
    list [format %.3f [figure $output gain_error_pct]] [format %.3f [figure $output mux_error_pct]] \
        [format %.2f [figure $output hold_excursion_mv]]
} -result {1.010 0.664 2.50}

test wake-known {last pad to settle and the first converter period} -body {
    set output [run_figures wake [file join $cases figures_wake.dat]]
    list [figure $output bias_settle_us] [figure $output count_start_us] \
        [figure $output active_current_ua] [figure $output pd_current_na]
} -result {120 18 55 42}

# wake at 10 ms, recharge below 1 % at 11.91 ms and below 0.1 % at 12.44 ms
test wake-recharge-known {time after wake to 1 % and 0.1 % of reading} -body {
    set output [run_figures wake [file join $cases figures_wake.dat]]
    list [figure $output recharge_1pct_us] [figure $output recharge_01pct_us]
} -result {1910 2440}

test wake-unsettled {recharge above 0.1 % at the end of the run fails} -body {
    figures::main wake [file join $cases figures_wake_unsettled.dat]
} -returnCodes error -match glob -result {figures: recharge is still*}

test wake-early {a recharge level crossed before the wake fails} -body {
    figures::main wake [file join $cases figures_wake_early.dat]
} -returnCodes error -result {figures: recharge falls below its level before the wake}

test wake-incomplete {a run without the 0.1 % crossing fails} -body {
    figures::main wake [file join $cases figures_wake_incomplete.dat]
} -returnCodes error -result {figures: measurement recharge_01pct is missing}

test wake-garbled {a recharge time that is not a number fails} -body {
    figures::main wake [file join $cases figures_wake_garbled.dat]
} -returnCodes error -match glob -result {figures: unreadable line 'recharge_1pct = failed'*}

# change at 100 us, settled at 3.1 ms, electrode 2.4 mV lower after the change
test change-known {settle time and step of a channel change} -body {
    set output [run_figures channel_change [file join $cases figures_change.dat]]
    list [figure $output change_settle_us] [figure $output change_step_mv]
} -result {3000 -2.4}

# the held pads are still printed
test change-unsettled {recharge above 0.1 % at the end of the run fails} -body {
    figures::main channel_change [file join $cases figures_change_unsettled.dat]
} -returnCodes error -match glob -result {figures: recharge is still*} -output {held_layer_we1_uv = 12
held_bias_we1_mv = 1.5
held_layer_we3_uv = 8
held_bias_we3_mv = 0.4
}

# Both double layers 4 uV below the set point before the change. After it WE1's rises by
# at most 12 uV and WE3's falls by at most 8 uV, and from 100 ns after WE1's hold switch
# closes their bias errors reach 1.5 and 0.4 mV.
test change-held-known {double-layer moves and bias errors of the held pads} -body {
    set output [run_figures channel_change [file join $cases figures_change.dat]]
    list [figure $output held_layer_we1_uv] [figure $output held_layer_we3_uv] \
        [figure $output held_bias_we1_mv] [figure $output held_bias_we3_mv]
} -result {12 8 1.5 0.4}

test change-held-layer1-missing {a run without WE1's double-layer maximum fails} -body {
    figures::main channel_change [file join $cases figures_change_no_layer1.dat]
} -returnCodes error -result {figures: measurement layer1_max is missing}

test change-held-layer3-missing {a run without WE3's double-layer minimum fails} -body {
    figures::main channel_change [file join $cases figures_change_no_layer3.dat]
} -returnCodes error -result {figures: measurement layer3_min is missing}

test change-held-bias1-missing {a run without WE1's bias error fails} -body {
    figures::main channel_change [file join $cases figures_change_no_bias1.dat]
} -returnCodes error -result {figures: measurement bias1_max is missing}

test change-held-bias3-missing {a run without WE3's bias error fails} -body {
    figures::main channel_change [file join $cases figures_change_no_bias3.dat]
} -returnCodes error -result {figures: measurement bias3_max is missing}

test change-held-early {WE1's hold switch closing before the change fails} -body {
    figures::main channel_change [file join $cases figures_change_hold_early.dat]
} -returnCodes error -result {figures: WE1's hold switch closes before the change}

# readout gate 2.45 V and hold gate 2.80 V on 3.3 V: margins 550 and 200 mV
test margin-known {the least distance from the swing limits} -body {
    set output [run_figures ota_margin [file join $cases figures_margin.dat]]
    list [figure $output readout_margin_mv] [figure $output hold_margin_mv] [figure $output ota_margin_mv]
} -result {550 200 200}

test margin-low {a gate below the lower limit gives a negative margin} -body {
    set output [run_figures ota_margin [file join $cases figures_margin_low.dat]]
    figure $output ota_margin_mv
} -result -100

# pad 2 in state 0 rises 0.8 mV, more than any other move
test powerup-known {largest pad move over both shifter states} -body {
    set output [run_figures powerup [file join $cases figures_powerup.dat]]
    figure $output powerup_pad_mv
} -result 0.8

# 44 periods in 40 ms read 6.0506 nA at 181.8 Hz/nA against 5.5 nA in the cell, 10.011 %
# high, of which the double layer's 0.11 nA is 2 %
test sink-noise-known {reading against the cell current, and the double layer's share} -body {
    set output [run_figures sink_noise [file join $cases figures_sink_noise.dat]]
    list [format %.3f [figure $output reading_error_pct]] [figure $output cell_na] \
        [figure $output double_layer_pct] [format %.3f [figure $output residual_pct]] \
        [figure $output window_ms] [figure $output floor_readout_nv] [figure $output detector_vsg_min_mv]
} -result {10.011 5.5 2 8.011 40 150 550}

# sink 0 reads 900 Hz with noise against 1000 Hz without, sink 1 1100 Hz against 1000 Hz
test noise-effect-known {noisy reading against the control in each sink state} -body {
    set output [exec [info nameofexecutable] [file join [file dirname [info script]] .. scripts figures.tcl] \
        noise_effect {*}[glob -directory $cases figures_noise_effect_*.dat]]
    list [figure $output noise_effect_sink0_pct] [figure $output noise_effect_sink1_pct]
} -result {-10 10}

test noise-effect-no-control {a noisy run without its control fails} -body {
    figures::noise_effect [list [file join $cases figures_noise_effect_sink1_noisy.dat] \
        [file join $cases figures_noise_effect_sink0_noisy.dat] [file join $cases figures_noise_effect_sink0_quiet.dat]]
} -returnCodes error -result {figures: sink 1 has no control run}

test noise-effect-twice {two runs in the same state fail} -body {
    set quiet [file join $cases figures_noise_effect_sink1_quiet.dat]
    figures::noise_effect [list $quiet $quiet]
} -returnCodes error -result {figures: two runs with sink 1 and noise 0}

test noise-effect-none {no runs at all fail} -body {
    figures::noise_effect {}
} -returnCodes error -result {figures: no sink_noise runs}

test noise-effect-settings {a run that does not print its sink and noise settings fails} -body {
    figures::noise_effect [list [file join $cases figures_sink_noise.dat]]
} -returnCodes error -match glob -result {figures: measurement * is missing}

test noise-effect-garbled {a garbled run fails} -body {
    figures::noise_effect [list [file join $cases figures_garbled.dat]]
} -returnCodes error -match glob -result {figures: unreadable line*}

test sink-noise-incomplete {a run without its period count fails} -body {
    figures::main sink_noise [file join $cases figures_sink_noise_incomplete.dat]
} -returnCodes error -result {figures: measurement periods is missing}

test read-missing {a missing file fails} -body {
    figures::main bias [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {figures: no measurement file*}

test read-garbled {a garbled line fails} -body {
    figures::main bias [file join $cases figures_garbled.dat]
} -returnCodes error -match glob -result {figures: unreadable line*}

test read-nan {a measurement that ngspice left not a number fails} -body {
    figures::main bias [file join $cases figures_nan.dat]
} -returnCodes error -match glob -result {figures: unreadable line*}

test read-incomplete {a missing measurement fails} -body {
    figures::main channel [file join $cases figures_bias.dat]
} -returnCodes error -match glob -result {figures: measurement * is missing}

cleanupTests
