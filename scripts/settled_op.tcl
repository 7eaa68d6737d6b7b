# Operating point of the whole channel, found from a settled transient
#
# Newton's method does not find the channel's operating point from zero: the level
# shifters, the converter latch and two 98 dB loops pull it into railed states. We settle
# the deck in a short transient from its .ic (supplies switched on at t = 0), take every
# node voltage at the end, and run the deck's own analyses with those as .nodeset. The
# nodesets only start Newton's iteration, so the operating point is still the circuit's.

namespace eval settled {
    variable retries {reltol=1e-4 method=trap}
    variable settle_time 3e-3
}

# The deck's netlist and its control block, with $ROOT expanded.
proc settled::split_deck {path root} {
    if {![file readable $path]} {
        error "settled: no deck $path"
    }
    set channel [open $path r]
    set text [string map [list {$ROOT} $root] [read $channel]]
    close $channel

    # ngspice expands no $ROOT, so the project's own includes are read in here
    while {[regexp -line -indices "^\\.include ($root/\\S+)$" $text line file]} {
        set name [string range $text {*}$file]
        if {![file readable $name]} {
            error "settled: no include $name"
        }
        set include [open $name r]
        set body [string map [list {$ROOT} $root] [read $include]]
        close $include
        set text [string replace $text {*}$line $body]
    }
    if {![regexp -nocase {^(.*?)\n\.control\n(.*?)\n\.endc\n} $text -> netlist control]} {
        error "settled: no .control block in $path"
    }
    set netlist [join [lrange [split $netlist \n] 1 end] \n]
    return [list $netlist $control]
}

# Node voltages at the last point of an ASCII raw file, as a dict.
proc settled::read_final {path} {
    if {![file readable $path]} {
        error "settled: no settle data $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set count ""
    set names {}
    set start ""
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set line [lindex $lines $k]
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {$line eq "Variables:"} {
            for {set j 1} {$j <= $count} {incr j} {
                lappend names [lindex [lindex $lines [expr {$k + $j}]] 1]
            }
        }
        if {$line eq "Values:"} { set start [expr {$k + 1}] }
    }
    if {$count eq "" || [llength $names] != $count || $start eq ""} {
        error "settled: $path is not an ASCII raw file"
    }

    # the last point is the last block of count lines, the first holding its index
    set values {}
    set body [lsearch -all -inline -not -exact [lrange $lines $start end] ""]
    if {[llength $body] < $count || [llength $body] % $count != 0} {
        error "settled: $path ends inside a point"
    }
    foreach line [lrange $body end-[expr {$count - 1}] end] {
        lappend values [lindex $line end]
    }

    set nodes [dict create]
    foreach name $names value $values {
        if {![string is double -strict $value]} {
            error "settled: unreadable value '$value' for $name in $path"
        }
        # branch currents and internal device nodes are no nodesets
        if {![regexp {^v\(([^#()]+)\)$} $name -> node]} continue
        dict set nodes $node $value
    }
    if {[dict size $nodes] == 0} {
        error "settled: no node voltages in $path"
    }
    return $nodes
}

# The netlist with each NAME=VALUE given replacing that .param, and without .ic lines for
# the final run: the operating point, not the settle's start, sets the double layers.
proc settled::override {netlist overrides} {
    foreach override $overrides {
        if {![regexp {^(\w+)=(\S+)$} $override -> name value]} {
            error "settled: parameter override '$override' is not NAME=VALUE"
        }
        if {![regsub -line "^(\\.param\\s+(?:.*\\s)?$name)=\\S+" $netlist "\\1=$value" netlist]} {
            error "settled: no .param $name in the deck"
        }
    }
    return $netlist
}

proc settled::without_ic {netlist} {
    regsub -all -line {^\.ic\s.*(\n\+.*)*} $netlist {} netlist
    return $netlist
}

# A .nodeset or .ic card from a dict of node voltages.
proc settled::card {name nodes} {
    set lines {}
    dict for {node value} $nodes {
        lappend lines "+ v($node)=$value"
    }
    return ".$name [string range [join $lines \n] 2 end]"
}

proc settled::nodeset_lines {nodes} {
    return [card nodeset $nodes]
}

# Title, models and cells of a deck written for the command's own runs.
proc settled::top {deck} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "settled: $name is not set"
        }
    }
    return "* [file rootname [file tail $deck]]\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
}

proc settled::attempt {deck log} {
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return [list $status $text]
}

# A transient operating point is no DC solution, so it fails as well. ngspice stalls
# now and then on a converter edge ("timestep too small") for no fault of the circuit,
# so such a run is tried again at a tighter tolerance and with the trapezoidal rule
# before it counts as failed.
proc settled::run_ngspice {deck log} {
    variable retries
    set failure {^\s*error|could not be simulated|timestep too small|transient op started}
    set text ""
    foreach option [list "" {*}$retries] {
        set this_deck $deck
        set this_log $log
        if {$option ne ""} {
            set this_deck "[file rootname $deck]_retry.sp"
            set this_log "[file rootname $log]_retry.log"
            set channel [open $deck r]
            set body [read $channel]
            close $channel
            regsub {\n\.control\n} $body "\n.option $option\n.control\n" body
            set channel [open $this_deck w]
            puts -nonewline $channel $body
            close $channel
        }
        lassign [attempt $this_deck $this_log] status text
        if {$status == 0 && ![regexp -nocase -line $failure $text]} {
            if {$option ne ""} {
                puts "note: $deck ran at .option $option after a stall"
            }
            return $text
        }
        if {![regexp -nocase {timestep too small} $text]} break
    }
    error "settled: ngspice failed on $this_deck, see $this_log"
}

proc settled::main {deck overrides} {
    variable settle_time
    set top [top $deck]
    set directory $::env(SIGNOFF_DIR)
    lassign [split_deck $deck [pwd]] netlist control
    set netlist [override $netlist $overrides]

    # the deck's own switch for the settle: supplies from zero, converter in reset
    set settle_netlist [override $netlist {settling=1}]
    set settle_deck [file join $directory settle.sp]
    set settle_data [file join $directory settle.raw]
    set channel [open $settle_deck w]
    # the supplies' ramp through vddd_ok's trip stalls ngspice at the looser reltol
    puts $channel "$top$settle_netlist\n.option reltol=1e-4"
    puts $channel ".control\nset filetype=ascii"
    puts $channel "tran 1u $settle_time [expr {$settle_time * 0.99}] uic"
    puts $channel "write $settle_data\n.endc\n.end"
    close $channel
    run_ngspice $settle_deck [file join $directory settle.log]

    set final_deck [file join $directory final.sp]
    set channel [open $final_deck w]
    puts $channel "$top[without_ic $netlist]"
    puts $channel [nodeset_lines [read_final $settle_data]]
    puts $channel ".control\n$control\n.endc\n.end"
    close $channel
    puts -nonewline [run_ngspice $final_deck [file join $directory final.log]]
}

# Runs a deck with uic from the operating point that an earlier settled run wrote to
# RAW: the nodes of the electrode cell start there, so no double layer recharges.
proc settled::start_from {deck raw nodes} {
    set top [top $deck]
    set directory $::env(SIGNOFF_DIR)
    set values [read_final $raw]
    set start [dict create]
    foreach node $nodes {
        if {![dict exists $values $node]} {
            error "settled: node $node is not in $raw"
        }
        dict set start $node [dict get $values $node]
    }
    lassign [split_deck $deck [pwd]] netlist control
    set final_deck [file join $directory [file rootname [file tail $deck]].sp]
    set channel [open $final_deck w]
    puts $channel "$top[without_ic $netlist]"
    puts $channel [card ic $start]
    puts $channel ".control\n$control\n.endc\n.end"
    close $channel
    puts -nonewline [run_ngspice $final_deck [file join $directory [file rootname [file tail $deck]].log]]
}

if {[info exists argv0] && [file tail $argv0] eq "settled_op.tcl"} {
    if {[lindex $argv 0] eq "--start"} {
        if {[llength $argv] < 4} {
            puts stderr "usage: tclsh scripts/settled_op.tcl --start DECK RAW NODE ?NODE ...?"
            exit 2
        }
        if {[catch {settled::start_from [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]} message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh scripts/settled_op.tcl DECK ?NAME=VALUE ...?"
        exit 2
    }
    if {[catch {settled::main [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr $message
        exit 1
    }
}
