# Datasheet curves from the benches' run folders, drawn by gnuplot

source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [info script]] linearity.tcl]
source [file join [file dirname [info script]] loopgain.tcl]

namespace eval plots {
    variable size "800,500"
}

# Reads lines of numbers, "columns" to a line. Comments start with '#', and the first
# line may hold wrdata's vector names, the first of them being "header".
proc plots::read_table {path columns {header ""}} {
    if {![file readable $path]} {
        error "plots: no data file $path"
    }
    set channel [open $path r]
    set rows {}
    set first 1
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {$first && $header ne "" && [lindex $words 0] eq $header} {
            set first 0
            continue
        }
        set first 0
        set good [expr {[llength $words] == $columns}]
        foreach word $words {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                set good 0
            }
        }
        if {!$good} {
            close $channel
            error "plots: unreadable line '$line' in $path"
        }
        lappend rows $words
    }
    close $channel
    if {[llength $rows] < 2} {
        error "plots: only [llength $rows] rows in $path"
    }
    return $rows
}

# the one run folder of a bench, spec/BENCH/CORNER
proc plots::run_folder {runs bench} {
    set folders [glob -nocomplain -types d -directory [file join $runs $bench spec $bench] *]
    if {[llength $folders] != 1} {
        error "plots: expected one run of $bench under $runs, found [llength $folders]"
    }
    return [lindex $folders 0]
}

# what the run simulated: the readout core's netlist is named for its source
proc plots::source_of {runs bench} {
    set netlists [file join $runs $bench netlists]
    if {[file exists [file join $netlists readout.spice]]} {
        return "extracted readout core, other cells from schematics"
    }
    if {[file exists [file join $netlists readout.schematic.spice]]} {
        return "every cell from its schematic"
    }
    error "plots: no readout netlist in $netlists"
}

proc plots::footer {runs bench commit} {
    set corner [file tail [run_folder $runs $bench]]
    return "$bench bench, run $corner, [source_of $runs $bench], commit $commit"
}

# Each transistor point against the 1/f^2-weighted line through the four of them, as
# {current_nA frequency_kHz deviation_pct}; the deviation is (f - line)/f, signed.
proc plots::point_deviations {points} {
    lassign [linearity::fit $points] offset slope
    set rows {}
    foreach point [lsort -real -index 0 $points] {
        lassign $point current frequency
        set line [expr {$offset + $slope * $current}]
        lappend rows [list [expr {$current * 1e9}] [expr {$frequency * 1e-3}] \
            [expr {100.0 * ($frequency - $line) / $frequency}]]
    }
    return $rows
}

proc plots::transfer_rows {rows} {
    set result {}
    foreach row $rows {
        lassign $row current frequency deviation
        if {$current <= 0 || $frequency <= 0} {
            error "plots: current and frequency must be positive: $row"
        }
        lappend result [list [expr {$current * 1e9}] [expr {$frequency * 1e-3}] $deviation]
    }
    return $result
}

# input-referred current noise from A/sqrt(Hz) to pA/sqrt(Hz)
proc plots::noise_rows {rows} {
    set result {}
    foreach row $rows {
        lassign $row frequency density
        if {$density <= 0} {
            error "plots: noise density $density at $frequency Hz is not positive"
        }
        lappend result [list $frequency [expr {$density * 1e12}]]
    }
    return $result
}

proc plots::milliseconds {time start} {
    return [expr {($time - $start) * 1e3}]
}

# rows from "from" to "to" seconds as {ms after start, values times scale}
proc plots::window {rows start from to {scale 1}} {
    set result {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $from || $time > $to} continue
        set line [list [milliseconds $time $start]]
        foreach value [lrange $row 1 end] {
            lappend line [expr {$value * $scale}]
        }
        lappend result $line
    }
    if {[llength $result] < 2} {
        error "plots: fewer than two points between $from and $to s"
    }
    return $result
}

# the channel-change trace as {ms after the change, |recharge| nA, reading nA}
proc plots::change_rows {rows change} {
    set result {}
    foreach row $rows {
        lassign $row time recharge reading
        if {$time < $change} continue
        lappend result [list [milliseconds $time $change] \
            [expr {abs($recharge) * 1e9}] [expr {$reading * 1e9}]]
    }
    if {[llength $result] < 2} {
        error "plots: no trace after the change at $change s"
    }
    return $result
}

proc plots::datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    return "${text}EOD\n"
}

proc plots::draw {work png script} {
    variable size
    file mkdir $work [file dirname $png]
    set path [file join $work [file rootname [file tail $png]].gp]
    set channel [open $path w]
    puts $channel "set terminal pngcairo size $size font 'sans,10'"
    puts $channel "set output '$png'"
    puts $channel $script
    puts $channel "unset output"
    close $channel
    exec gnuplot $path
    if {![file exists $png] || [file size $png] == 0} {
        error "plots: gnuplot wrote no $png"
    }
}

proc plots::value {values name path} {
    if {![dict exists $values $name]} {
        error "plots: no $name in $path"
    }
    return [dict get $values $name]
}

# converter frequency and deviation, model and transistor points
proc plots::transfer {runs transfer out commit} {
    set model [transfer_rows [read_table $transfer 3]]
    set data [file join [run_folder $runs linearity] linearity.dat]
    set points [point_deviations [linearity::fit_input $data]]
    draw $runs [file join $out transfer.png] [string cat \
        [datablock model $model] [datablock points $points] "
set multiplot layout 2,1 title 'Converter frequency against cell current' \\
    margins 0.11,0.97,0.19,0.92 spacing 0,0.03
set label 1 'Line: transfer curve of the channel model (make model-records), commit [commit [file dirname $transfer]]' at screen 0.01,0.055 font ',8' noenhanced
set label 2 'Points: [footer $runs linearity $commit]' at screen 0.01,0.02 font ',8' noenhanced
set logscale x
set format x ''
set grid
set key top left Left reverse
set ylabel 'frequency (kHz)'
set logscale y
set format y '%g'
plot \$model using 1:2 with lines lw 2 title 'model', \\
     \$points using 1:2 with points pt 7 ps 1.2 title 'transistor, linearity bench'
unset label 1
unset label 2
unset logscale y
set format x '%g'
set xlabel 'cell current (nA)' offset 0,0.5
set ylabel 'deviation (%)'
set key bottom left Left reverse font ',9'
plot \$model using 1:3 with lines lw 2 title 'model, from its own weighted line', \\
     \$points using 1:3 with points pt 7 ps 1.2 title 'transistor, from their own weighted line'
unset multiplot
"]
}

proc plots::noise {runs out commit} {
    set rows [noise_rows [read_table [file join [run_folder $runs noise] noise_spectrum.dat] 2 frequency]]
    draw $runs [file join $out noise.png] [string cat [datablock spectrum $rows] "
set title 'Input-referred cell current noise, WE1 at 100 MOhm, converter in reset'
set logscale x
set yrange \[0:*\]
set grid
set xlabel 'frequency (Hz)'
set ylabel 'noise density (pA/sqrt(Hz))'
set bmargin 5
set label 1 '[footer $runs noise $commit]' at screen 0.01,0.02 font ',8' noenhanced
plot \$spectrum using 1:2 with lines lw 2 notitle
"]
}

# magnitude and phase of every broken loop, a column a loop
proc plots::loops {runs out commit} {
    set folder [run_folder $runs loops]
    set cases {1meg_1200n 1meg_12u 110meg_1200n 110meg_12u}
    set names {"1 MOhm, 1.2 uF" "" "110 MOhm, 1.2 uF" "12 uF (dashed)"}
    # the two double layers give nearly the same loop, so 12 uF is a thin dash on 1.2 uF
    set styles {"lw 3 lc 1" "lw 1 dt 2 lc rgb 'black'" "lw 3 lc 2" "lw 1 dt 2 lc rgb 'black'"}
    set titles {ca "control amplifier" readout "readout regulator" hold "hold regulator"}
    set script ""
    foreach loop [dict keys $titles] {
        foreach case $cases {
            set path [file join $folder loop_${loop}_$case.dat]
            append script [datablock ${loop}_$case \
                [loopgain::return_ratio [loopgain::read_loop $path]]]
        }
    }
    append script "
set multiplot layout 2,3 title 'Loop gain for each WE resistance and CE double layer' \\
    margins 0.09,0.98,0.17,0.88 spacing 0.06,0.09
set label 1 '[footer $runs loops $commit]' at screen 0.01,0.02 font ',8' noenhanced
set logscale x
set grid
set format x '10^{%T}'
set xrange \[0.1:1e8\]
set xtics 100
set key top right font ',8' samplen 3
"
    foreach column {2 3} label {"loop gain (dB)" "phase (deg)"} {
        foreach loop [dict keys $titles] {
            if {$column == 2} {
                append script "set title '[dict get $titles $loop]'\n"
                append script "set yrange \[-100:160\]\nset ytics 40\nunset xlabel\n"
            } else {
                append script "unset title\nset yrange \[-360:45\]\nset ytics 90\n"
                append script "set xlabel 'frequency (Hz)'\n"
            }
            append script "set ylabel '[expr {$loop eq "ca" ? $label : ""}]'\n"
            set curves {}
            foreach case $cases name $names style $styles {
                set key [expr {$loop eq "ca" && $column == 2 && $name ne "" ? "title '$name'" : "notitle"}]
                lappend curves "\$${loop}_$case using 1:$column with lines $style $key"
            }
            append script "plot [join $curves {, }]\n"
            append script "unset label 1\n"
        }
    }
    append script "unset multiplot\n"
    draw $runs [file join $out loops.png] $script
}

proc plots::wake {runs out commit} {
    set folder [run_folder $runs wake]
    set values [figures::read_values [file join $folder wake.dat] plots]
    set wake_at [value $values wake_at $folder]
    set count [milliseconds [value $values count_at $folder] $wake_at]
    set settle 0.0
    foreach pad {1 2 3} {
        set settle [expr {max($settle, [milliseconds [value $values settle$pad $folder] $wake_at])}]
    }
    set rows [read_table [file join $folder wake_trace.dat] 5 time]
    set rows [window $rows $wake_at [expr {$wake_at - 50e-6}] [expr {$wake_at + 400e-6}]]
    set bias {}
    set valid {}
    foreach row $rows {
        lassign $row time bias1 bias2 bias3 flag
        lappend bias [list $time $bias1 $bias2 $bias3]
        lappend valid [list $time $flag]
    }
    draw $runs [file join $out wake.png] [string cat [datablock bias $bias] [datablock valid $valid] "
set multiplot title 'Wake after 10 ms of power-down, all electrodes at 1 MOhm'
set label 1 '[footer $runs wake $commit]' at screen 0.01,0.02 font ',8' noenhanced
set lmargin 12
set rmargin 3
set grid
set xrange \[-0.05:0.4\]
set format x ''
set ylabel 'pad bias WE - RE (V)'
set size 1,0.6
set origin 0,0.36
set tmargin 1
set bmargin 0.5
set key top right
set arrow 1 from first $settle,graph 0 to first $settle,graph 1 nohead dt 3
set label 2 'every pad within 1 mV from [format %.0f [expr {$settle * 1e3}]] us' \\
    at first $settle,graph 0.5 offset 1,0
plot \$bias using 1:2 with lines lw 2 title 'WE1', '' using 1:3 with lines lw 2 dt 2 title 'WE2', \\
     '' using 1:4 with lines lw 2 dt 3 title 'WE3'
unset label 1
unset label 2
unset arrow 1
set format x '%g'
set xlabel 'time after wake (ms)'
set ylabel 'valid (V)'
set yrange \[-0.2:1.4\]
set ytics 0.6
set size 1,0.3
set origin 0,0.06
set tmargin 0.5
set bmargin 3
set arrow 2 from first $count,graph 0 to first $count,graph 1 nohead dt 3
set label 3 'first reading counted at [format %.0f [expr {$count * 1e3}]] us' \\
    at first $count,graph 0.5 offset 1,0
plot \$valid using 1:2 with lines lw 2 notitle
unset multiplot
"]
}

proc plots::channel_change {runs out commit} {
    set folder [run_folder $runs channel_change]
    set values [figures::read_values [file join $folder channel_change.dat] plots]
    set change [value $values change_at $folder]
    set settled [milliseconds [value $values settled $folder] $change]
    set rows [change_rows [read_table [file join $folder channel_change_trace.dat] 3 time] $change]
    draw $runs [file join $out channel_change.png] [string cat [datablock change $rows] "
set title 'Channel change from WE1 to WE2, recharge of the arriving electrode'
set logscale y
set grid
set xlabel 'time after the change (ms)'
set ylabel 'current (nA)'
set format y '10^{%T}'
set bmargin 5
set key top right
set label 1 '[footer $runs channel_change $commit]' at screen 0.01,0.02 font ',8' noenhanced
set arrow 1 from first $settled,graph 0 to first $settled,graph 1 nohead dt 3
set label 2 'within 0.1 % at [format %.0f [expr {$settled * 1e3}]] us' at first $settled,graph 0.93 offset 1,0
plot \$change using 1:2 with lines lw 2 title 'WE2 double-layer recharge, magnitude', \\
     '' using 1:3 with lines lw 2 title 'WE2 reading (faradaic current)', \\
     '' using 1:(\$3 * 1e-3) with lines dt 2 lc rgb 'black' title '0.1 % of reading'
"]
}

proc plots::commit {folder} {
    set path [file join $folder commit]
    if {![file readable $path]} {
        error "plots: no commit file $path"
    }
    set channel [open $path r]
    set commit [string trim [read $channel]]
    close $channel
    return $commit
}

proc plots::main {runs transfer out} {
    set commit [commit $runs]
    transfer $runs $transfer $out $commit
    noise $runs $out $commit
    loops $runs $out $commit
    wake $runs $out $commit
    channel_change $runs $out $commit
}

if {[info exists argv0] && [file tail $argv0] eq "plots.tcl"} {
    set options [dict create -runs build/plots -transfer build/records/transfer.dat -out doc/plots]
    if {[llength $argv] % 2 != 0} {
        puts stderr "usage: tclsh scripts/plots.tcl ?-runs DIR? ?-transfer FILE? ?-out DIR?"
        exit 2
    }
    foreach {name value} $argv {
        if {![dict exists $options $name]} {
            puts stderr "usage: tclsh scripts/plots.tcl ?-runs DIR? ?-transfer FILE? ?-out DIR?"
            exit 2
        }
        dict set options $name $value
    }
    if {[catch {plots::main [dict get $options -runs] [dict get $options -transfer] \
            [dict get $options -out]} message]} {
        puts stderr $message
        exit 1
    }
}
