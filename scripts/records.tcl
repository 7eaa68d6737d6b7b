# Model records: transfer curve and reciprocal-count resolution of the real-number model

source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [info script]] linearity.tcl]

namespace eval records {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable v_cell 0.55
    variable test_currents {550e-9 275e-9 55e-9 5.5e-9}
    variable resolution_currents {5.5e-9 55e-9 550e-9}
    variable clocks {1e6 10e6}
    variable gates {0 2 4 6 8 10 12 14}
    variable readings 6
    variable gate_budget 2000000
    variable count_limit 16777215
    variable width 2
}

# The model bench prints its parameters in engineering units, and the model takes SI units.
proc records::read_parameters {path} {
    set values [figures::read_values $path records]
    set parameters [dict create]
    foreach {name plusarg scale} {
        k         k      1.0
        i_leak_pa i_leak 1e-12
        cint_pf   cint   1e-12
        vth_mv    vth    1e-3
        td_ns     td     1e-9
    } {
        if {![dict exists $values $name]} {
            error "records: model parameter $name is missing in $path"
        }
        dict set parameters $plusarg [expr {[dict get $values $name] * $scale}]
    }
    foreach name {k cint vth} {
        if {!([dict get $parameters $name] > 0)} {
            error "records: model parameter $name must be positive in $path"
        }
    }
    if {[dict get $parameters td] < 0} {
        error "records: model parameter td is negative in $path"
    }
    return $parameters
}

proc records::plusargs {parameters} {
    set arguments {}
    dict for {name value} $parameters {
        lappend arguments "+$name=[format %.9g $value]"
    }
    return $arguments
}

# n points a decade from low to high, both included
proc records::log_currents {low high per_decade} {
    set steps [expr {round($per_decade * log10($high / $low))}]
    set currents {}
    for {set step 0} {$step <= $steps} {incr step} {
        lappend currents [expr {$low * pow(10.0, double($step) / $per_decade)}]
    }
    return $currents
}

proc records::resistance {current} {
    variable v_cell
    return [expr {$v_cell / $current}]
}

proc records::output_value {output name} {
    if {![regexp "(?n)^$name = (\\S+)$" $output -> value]
        || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "records: no $name in the bench's output"
    }
    return $value
}

# {cell current, frequency} of one transfer run
proc records::transfer_point {output} {
    list [output_value $output cell_a] [output_value $output f_model_hz]
}

# Signed deviation of each point from the line, in % of its reading
proc records::deviations {points offset slope} {
    set result {}
    foreach point $points {
        lassign $point current frequency
        set line [expr {$offset + $slope * $current}]
        lappend result [expr {100.0 * ($frequency - $line) / $frequency}]
    }
    return $result
}

# The readings of one run, in order. A flagged or missing reading fails.
proc records::parse_readings {output wanted} {
    if {[regexp {(?n)^flagged = .*$} $output line]} {
        error "records: a reading was flagged ($line)"
    }
    set result {}
    foreach {- value} [regexp -all -inline {(?n)^reading = (\d+)$} $output] {
        lappend result $value
    }
    if {[llength $result] != $wanted} {
        error "records: [llength $result] readings of $wanted"
    }
    return $result
}

# {mean, spread in ppm of the mean, range} of the readings, where the spread is their
# sample standard deviation
proc records::statistics {readings} {
    if {[llength $readings] < 2} {
        error "records: a spread needs two readings or more"
    }
    set sum 0.0
    foreach reading $readings {
        if {![string is double -strict $reading] || $reading <= 0} {
            error "records: reading '$reading' is not a positive count"
        }
        set sum [expr {$sum + $reading}]
    }
    set mean [expr {$sum / [llength $readings]}]
    set squares 0.0
    foreach reading $readings {
        set squares [expr {$squares + ($reading - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ([llength $readings] - 1))}]
    set sorted [lsort -real $readings]
    set range [expr {[lindex $sorted end] - [lindex $sorted 0]}]
    list $mean [expr {1e6 * $sigma / $mean}] $range
}

proc records::step_ppm {mean} {
    if {!($mean > 0)} {
        error "records: mean reading must be positive"
    }
    expr {1e6 / $mean}
}

# Clk cycles of one gate, and why a case is left out: a gate beyond the 24-bit count
# saturates, and one beyond the budget would take too long. Empty when it runs.
proc records::plan {clock gate_log2 frequency} {
    variable gate_budget
    variable count_limit
    set cycles [expr {$clock * (1 << $gate_log2) / $frequency}]
    if {$cycles >= $count_limit} {
        return [list $cycles "count saturates"]
    }
    if {$cycles > $gate_budget} {
        return [list $cycles "gate over the budget"]
    }
    return [list $cycles ""]
}

# Runs the commands, at most width at a time, and returns their outputs in order. A
# command that exits non-zero fails the whole set once every command has ended.
proc records::run_all {commands width} {
    variable outputs
    variable running 0
    variable failed {}
    array unset outputs
    set next 0
    set total [llength $commands]
    while {$next < $total || $running > 0} {
        while {$running < $width && $next < $total} {
            set pipe [open |[concat [lindex $commands $next] {2>@1}] r]
            fconfigure $pipe -blocking 0
            set outputs($next) ""
            fileevent $pipe readable [list records::collect $pipe $next]
            incr running
            incr next
        }
        vwait records::running
    }
    if {[llength $failed] > 0} {
        set index [lindex $failed 0]
        error "records: [llength $failed] runs failed, the first\
            ([lindex $commands $index]):\n[string trim $outputs($index)]"
    }
    set result {}
    for {set index 0} {$index < $total} {incr index} {
        lappend result $outputs($index)
    }
    return $result
}

proc records::collect {pipe index} {
    variable outputs
    variable running
    variable failed
    append outputs($index) [read $pipe]
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe}]} {
            lappend failed $index
        }
        incr running -1
    }
}

proc records::compile {out} {
    variable root
    set units [file join $out timescale.f]
    set channel [open $units w]
    puts $channel "+timescale+1ns/1ps"
    close $channel
    set model [file join $root model channel_model.sv]
    exec iverilog -g2012 -c $units -o [file join $out model_tb.vvp] $model \
        [file join $root tb model_tb.sv] 2>@ stderr
    exec iverilog -g2012 -c $units -I [file join $root tb] \
        -o [file join $out records_resolution_tb.vvp] [file join $root rtl sequencer.sv] $model \
        [file join $root tb records_tb.sv] 2>@ stderr
}

proc records::transfer_runs {out parameters currents} {
    set commands {}
    foreach current $currents {
        lappend commands [list vvp -n [file join $out model_tb.vvp] \
            {*}[plusargs $parameters] +rw1=[format %.9g [resistance $current]]]
    }
    set points {}
    foreach output [run_all $commands 1] {
        lappend points [transfer_point $output]
    }
    return $points
}

proc records::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# figures go to the terminal and to figures.txt in the output folder
proc records::figure {name value {format %.6g}} {
    variable figures
    set line "$name = [format $format $value]"
    puts $line
    lappend figures $line
}

# the whole curve, against the weighted line through all of it
proc records::transfer_curve {out parameters} {
    set curve [transfer_runs $out $parameters [log_currents 0.55e-9 5.5e-6 10]]
    lassign [linearity::fit $curve] offset slope worst
    set deviations [deviations $curve $offset $slope]
    set lines [list \
        "# current_A frequency_Hz deviation_pct" \
        "# Cell current is the model's current through rw1 = 0.55 V / nominal current." \
        "# Deviation from the 1/f^2-weighted line over the whole curve, in % of reading:" \
        "# offset [format %.6g $offset] Hz, slope [format %.6g $slope] Hz/A"]
    foreach point $curve deviation $deviations {
        lappend lines [format "%.6e %.9e %.5f" {*}$point $deviation]
    }
    write_lines [file join $out transfer.dat] $lines
    figure curve_points [llength $curve]
    figure curve_slope_hz_per_na [expr {1e-9 * $slope}]
    figure curve_offset_hz $offset
    figure curve_worst_pct $worst
    figure curve_worst_signed_pct [figures::worst_signed $deviations]
}

# The four test currents alone, as the transistor linearity row takes them; returns the
# frequency at each current.
proc records::test_fit {out parameters bench} {
    variable test_currents
    set tests [transfer_runs $out $parameters $test_currents]
    set lines [lmap point $tests {format "%.6e %.9e" {*}$point}]
    write_lines [file join $out linearity.dat] $lines
    lassign [linearity::fit $tests] offset slope worst
    set frequencies [dict create]
    foreach point $tests current $test_currents {
        set frequency [lindex $point 1]
        dict set frequencies $current $frequency
        figure "f_[format %g [expr {1e9 * $current}]]n_hz" $frequency %.7g
    }
    figure test_slope_hz_per_na [expr {1e-9 * $slope}]
    figure test_offset_hz $offset
    figure test_worst_pct $worst

    # the 55 nA point against the model bench's own run of the model at 10 MOhm
    set f_55n [dict get $frequencies 55e-9]
    set f_bench [expr {1e3 * [lindex [figures::need $bench f_model_khz] 0]}]
    figure bench_agreement_pct [expr {100.0 * ($f_55n / $f_bench - 1.0)}]
    if {abs($f_55n / $f_bench - 1.0) > 1e-4} {
        error "records: 55 nA gives [format %.6g $f_55n] Hz, the model bench $f_bench Hz"
    }
    return $frequencies
}

# every clk, current and gate that fits, as parallel runs
proc records::resolution {out parameters frequencies} {
    variable resolution_currents
    variable clocks
    variable gates
    variable readings
    variable width
    set vvp [file join $out records_resolution_tb.vvp]
    set cases {}
    set commands {}
    set lengths {}
    set skipped {}
    foreach clock $clocks {
        foreach current $resolution_currents {
            set frequency [dict get $frequencies $current]
            foreach gate $gates {
                lassign [plan $clock $gate $frequency] cycles reason
                if {$reason ne ""} {
                    lappend skipped [format "# skipped %g %d %g: %.0f cycles a gate, %s" \
                        $clock $gate $current $cycles $reason]
                    continue
                }
                lappend cases [list $clock $gate $current $frequency $cycles]
                lappend lengths $cycles
                set limit [expr {wide(1000 + ($readings + 2) * ceil($cycles))}]
                lappend commands [list vvp -n $vvp {*}[plusargs $parameters] \
                    +rw1=[format %.9g [resistance $current]] \
                    +clk_ns=[format %g [expr {1e9 / $clock}]] +gate_log2=$gate \
                    +readings=$readings +cycle_limit=$limit]
            }
        }
    }

    # the longest runs start first, so that the two cores finish together
    set order [lsort -indices -real -decreasing $lengths]
    set outputs [lrepeat [llength $cases] {}]
    set ordered [lmap index $order {lindex $commands $index}]
    foreach index $order output [run_all $ordered $width] {
        lset outputs $index $output
    }

    set lines [list \
        "# clk_hz gate_log2 current_A gate_s expected_cycles mean_cycles step_ppm\
            spread_ppm range_cycles" \
        "# over $readings consecutive readings, the spread being their sample standard\
            deviation," \
        "# expected_cycles is clk 2^gate_log2 / f, with f from the transfer run at the same\
            current" \
        {*}$skipped]
    set raw {"# clk_hz gate_log2 current_A readings"}
    set offsets {}
    foreach case $cases output $outputs {
        lassign $case clock gate current frequency cycles
        set values [parse_readings $output $readings]
        lassign [statistics $values] mean spread range
        lappend offsets [expr {$mean - $cycles}]
        lappend lines [format "%g %d %g %.6e %.2f %.3f %.4g %.4g %d" \
            $clock $gate $current [expr {(1 << $gate) / $frequency}] $cycles $mean \
            [step_ppm $mean] $spread [expr {round($range)}]]
        lappend raw [format "%g %d %g %s" $clock $gate $current $values]
    }
    write_lines [file join $out resolution.dat] $lines
    write_lines [file join $out readings.dat] $raw
    figure resolution_cases [llength $cases]
    figure resolution_skipped [llength $skipped]
    figure resolution_worst_offset_cycles [figures::worst_signed $offsets]
}

proc records::main {parameter_log out} {
    variable figures {}
    set parameters [read_parameters $parameter_log]
    set bench [figures::read_values $parameter_log records]
    file mkdir $out
    compile $out

    transfer_curve $out $parameters
    set frequencies [test_fit $out $parameters $bench]
    resolution $out $parameters $frequencies
    write_lines [file join $out figures.txt] $figures
}

if {[info exists argv0] && [file tail $argv0] eq "records.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/records.tcl PARAMETER_LOG OUT_DIR"
        exit 2
    }
    if {[catch {records::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
