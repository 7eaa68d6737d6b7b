# Tests of the LU.b and wide-metal rule check
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work [file join $root build rules_test]
set script [file join $root layout rules.py]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# writes each case file to a GDS with one top cell per case
set writer {
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, sys.argv[1])
import klayout.db as db
import rules

layers = rules.kit_layers()
layout = db.Layout()
layout.dbu = 0.001
cell = None
for number, line in enumerate(open(sys.argv[2]), 1):
    words = line.split("#")[0].split()
    if not words:
        continue
    if words[0] == "cell" and len(words) == 2:
        cell = layout.create_cell(words[1])
        continue
    if cell is None or len(words) != 5:
        sys.exit(f"{sys.argv[2]}:{number}: cannot parse: {line.strip()}")
    if "/" in words[0]:
        layer = tuple(int(part) for part in words[0].split("/"))
    else:
        layer = layers[words[0]]
    cell.shapes(layout.layer(*layer)).insert(db.DBox(*[float(word) for word in words[1:]]))
layout.write(sys.argv[3])
}

proc gds {name} {
    file join $::work rules_$name.gds
}

# exit status and everything printed
proc rules {args} {
    set status 0
    if {[catch {exec $::python $::script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# exit status and the rules with a nonzero count, after checking that every rule reported
proc verdict {name cell} {
    lassign [rules [gds $name] $cell] status output
    if {$status == 2} {
        return [list $status $output]
    }
    set counts [regexp -all -inline -line {^(\w+)_violations = (\d+)$} $output]
    if {[llength $counts] != 36} {
        return -code error "expected 12 counts in: $output"
    }
    set failed {}
    foreach {line rule count} $counts {
        if {$count != 0} {
            lappend failed $rule $count
        }
    }
    list $status $failed
}

test write-cases {the case files become GDS files} -body {
    file mkdir $work
    foreach name {latchup metal clean} {
        exec $python -c $writer [file join $root layout] [file join $cases rules_$name.txt] [gds $name]
    }
    lmap name {latchup metal clean} {file exists [gds $name]}
} -result {1 1 1}

# Clean layout

test clean-passes {a tied nFET, a pFET and wide lines at exactly their spaces} -body {
    verdict clean clean
} -result {0 {}}

# LU.b

test lu-near {N+ 15 um from its tie} -body {
    verdict latchup lu_near
} -result {0 {}}

test lu-far {N+ 25 um from its tie} -body {
    verdict latchup lu_far
} -result {1 {lu_b 1}}

test lu-far-place {the far corner of the N+ area and its distance} -body {
    lassign [rules [gds latchup] lu_far] status output
    regexp -inline -line {^  lu_b at .*$} $output
} -match regexp -result {lu_b at \(28\.000, [02]\.000\) um: N\+ 26\.000 um from the nearest tie}

test lu-diagonal-far {N+ corner 21.2 um from the tie corner, 15 um in x and y} -body {
    verdict latchup lu_diagonal_far
} -result {1 {lu_b 1}}

test lu-diagonal-near {N+ corner 18.4 um from the tie corner} -body {
    verdict latchup lu_diagonal_near
} -result {0 {}}

test lu-no-contact {pSD Activ without a contact is no tie} -body {
    lassign [rules [gds latchup] lu_no_contact] status output
    list $status [regexp -inline -line {^  lu_b: .*$} $output]
} -result {1 {{  lu_b: no substrate tie (pSD Activ outside NWell with a contact) in the cell}}}

test lu-tie-in-nwell {pSD Activ in NWell is no tie} -body {
    verdict latchup lu_tie_in_nwell
} -result {1 {lu_b 1}}

test lu-nplus-in-nwell {N+ in NWell is not checked} -body {
    verdict latchup lu_nplus_in_nwell
} -result {0 {}}

test lu-pplus-far {P+ far from the tie is not checked} -body {
    verdict latchup lu_pplus_far
} -result {0 {}}

test lu-nsd-block-far {Activ under nSD.block is not N+} -body {
    verdict latchup lu_nsd_block_far
} -result {0 {}}

test lu-no-nplus {no N+ is a zero that says so} -body {
    lassign [rules [gds latchup] lu_metal_only] status output
    list $status [regexp -inline -line {^  lu_b: .*$} $output]
} -result {0 {{  lu_b: no N+ area outside NWell, nothing to check}}}

# Wide-metal spacing

test m1-fail {Metal1 at 0.21 um beside a 0.5 um line over 2 um} -body {
    verdict metal m1_fail
} -result {1 {m1_e 1}}

test m1-fail-place {the middle of the gap, its space and its run} -body {
    lassign [rules [gds metal] m1_fail] status output
    regexp -inline -line {^  m1_e at .*$} $output
} -result {{  m1_e at (0.605, 1.000) um: space 0.210 um over a run of 2.000 um}}

test m1-pass {Metal1 at 0.23 um} -body {
    verdict metal m1_pass
} -result {0 {}}

test m1-run-short {a run of 0.8 um} -body {
    verdict metal m1_run_short
} -result {0 {}}

test m1-run-long {a run of 1.2 um} -body {
    verdict metal m1_run_long
} -result {1 {m1_e 1}}

test m1-at-width {a 0.3 um line is not wide} -body {
    verdict metal m1_at_width
} -result {0 {}}

test m1-wide-pair {two wide lines at 0.21 um are one violation} -body {
    verdict metal m1_wide_pair
} -result {1 {m1_e 1}}

test m1-jog {a 10 nm jog in the neighbor does not split the run} -body {
    lassign [rules [gds metal] m1_jog] status output
    list $status [regexp -inline -line {^  m1_e at .*$} $output]
} -result {1 {{  m1_e at (0.605, 1.000) um: space 0.200 um over a run of 1.200 um}}}

test m1-notch {a notch inside one shape} -body {
    verdict metal m1_notch
} -result {1 {m1_e 1}}

test m2-fail {Metal2 at 0.23 um beside a 0.5 um line} -body {
    verdict metal m2_fail
} -result {1 {m2_e 1}}

test m2-pass {Metal2 at 0.25 um} -body {
    verdict metal m2_pass
} -result {0 {}}

test m2-narrow {Metal2 at 0.23 um beside a 0.35 um line} -body {
    verdict metal m2_narrow
} -result {0 {}}

test m1-f-fail {0.5 um beside a 12 um square} -body {
    verdict metal m1_f_fail
} -result {1 {m1_f 1}}

test m1-f-pass {0.65 um beside a 12 um square} -body {
    verdict metal m1_f_pass
} -result {0 {}}

test m4-f-fail {0.5 um above a 12 um square on Metal4} -body {
    verdict metal m4_f_fail
} -result {1 {m4_f 1}}

test tm2-fail {TopMetal2 at 4 um beside a 6 um line over 60 um} -body {
    verdict metal tm2_fail
} -result {1 {tm2_br 1}}

test tm2-pass {TopMetal2 at 6 um} -body {
    verdict metal tm2_pass
} -result {0 {}}

# Inputs that cannot be checked

test missing-file {a GDS that does not exist} -body {
    rules [file join $work rules_none.gds] clean
} -match glob -result {2 {rules: no such file: *}}

test garbled-file {text where a GDS should be} -body {
    rules [file join $cases rules_garbled.txt] clean
} -match glob -result {2 {rules: * is not a GDS file}}

test truncated-file {a GDS cut short} -body {
    set source [open [gds clean] rb]
    set head [read $source 200]
    close $source
    set sink [open [gds truncated] wb]
    puts -nonewline $sink $head
    close $sink
    rules [gds truncated] clean
} -match glob -result {2 {rules: cannot read *}}

test missing-cell {a top cell that is not in the file} -body {
    rules [gds clean] readout
} -match glob -result {2 {rules: * has no cell readout (top cells: *)}}

test foreign-layers {a cell with none of the kit's layers} -body {
    rules [gds clean] foreign
} -match glob -result {2 {rules: cell foreign in * has no shapes on Activ, *}}

test no-arguments {no GDS and no cell} -body {
    rules
} -result {2 {usage: rules.py GDS TOPCELL}}

cleanupTests
