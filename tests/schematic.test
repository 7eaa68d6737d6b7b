# Tests of the schematic writer
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts schematic.tcl]

set cases [file join [file dirname [info script]] cases]
set cells [file join [file dirname [info script]] .. cells]

proc run_schematic {args} {
    exec [info nameofexecutable] \
        [file join [file dirname [info script]] .. scripts schematic.tcl] {*}$args
}

proc records {text pattern} {
    lsearch -all -inline -glob [split $text \n] $pattern
}

foreach path [lsort [glob -directory $cells *.tcl]] {
    test reproduce-[file rootname [file tail $path]] \
        "[file tail $path] gives its committed .sch and .sym" -body {
        schematic::check $path
    } -result {}
}

test inverter-devices {device records with their sizes} -body {
    records [schematic::sch_text [schematic::read [file join $cases schematic_inverter.tcl]]] \
        {C {sg13g2_pr/*}}
} -result [list \
    {C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}} \
    {C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN l=0.45u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}}]

# pmos source on top, nmos drain on top, then gate, bottom and bulk
test inverter-labels {a lab_pin on each of the four pins} -body {
    records [schematic::sch_text [schematic::read [file join $cases schematic_inverter.tcl]]] \
        {C {lab_pin.sym}*}
} -result [list \
    {C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}} \
    {C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}} \
    {C {lab_pin.sym} 20 30 0 1 {name=l3 lab=y}} \
    {C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}} \
    {C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=y}} \
    {C {lab_pin.sym} 280 0 0 0 {name=l6 lab=a}} \
    {C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}} \
    {C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}}]

test inverter-ports {ports in .subckt order, then the reason beside the device} -body {
    set text [schematic::sch_text [schematic::read [file join $cases schematic_inverter.tcl]]]
    list [records $text {C {*pin.sym} -400 *}] [records $text "T \{pull-up*"]
} -result [list [list \
    {C {ipin.sym} -400 -200 0 0 {name=p1 lab=a}} \
    {C {opin.sym} -400 -160 0 0 {name=p2 lab=y}} \
    {C {iopin.sym} -400 -120 0 0 {name=p3 lab=vdd}} \
    {C {iopin.sym} -400 -80 0 0 {name=p4 lab=vss}}] \
    [list {T {pull-up: twice the pull-down width} 50 -20 0 0 0.2 0.2 {}}]]

test inverter-source {one text names the device list} -body {
    llength [records [schematic::sch_text [schematic::read [file join $cases schematic_inverter.tcl]]] \
        "T \{Typed out by scripts/schematic.tcl from tests/cases/schematic_inverter.tcl.*"]
} -result 1

test inverter-symbol {inputs on the left, the rest on the right} -body {
    records [schematic::sym_text [schematic::read [file join $cases schematic_inverter.tcl]]] {B 5 *}
} -result [list \
    {B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=in}} \
    {B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}} \
    {B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}} \
    {B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}}]

# the labels sit on the pins of the symbol that inverter-symbol checks
test buffer-instances {a project cell on its own symbol, then a kit cell} -body {
    set text [schematic::sch_text [schematic::read [file join $cases schematic_buffer.tcl]]]
    list [records $text {C {*inv*}}] [records $text {C {lab_pin.sym}*}] [records $text {T {first*}}]
} -result [list [list \
    {C {schematic_inverter.sym} 0 0 0 0 {name=x1}} \
    {C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}}] \
    [list \
    {C {lab_pin.sym} -80 0 0 0 {name=l1 lab=a}} \
    {C {lab_pin.sym} 80 0 0 1 {name=l2 lab=mid}} \
    {C {lab_pin.sym} 80 20 0 1 {name=l3 lab=vdd}} \
    {C {lab_pin.sym} 80 40 0 1 {name=l4 lab=vss}} \
    {C {lab_pin.sym} 260 0 0 0 {name=l5 lab=mid}} \
    {C {lab_pin.sym} 340 0 0 1 {name=l6 lab=y}}] \
    [list {T {first stage} -60 -60 0 0 0.2 0.2 {}}]]

test instance-open-pin {an instance must wire every port of its cell} -setup {
    set directory [makeDirectory open]
    file copy -force [file join $cases schematic_inverter.tcl] [file join $directory inverter.tcl]
    set path [file join $directory top.tcl]
    set channel [open $path w]
    puts $channel "cell top\nport a in\ninstance x1 inverter -a a -y a -vdd a"
    close $channel
} -body {
    schematic::read $path
} -cleanup {
    removeDirectory open
} -returnCodes error -match glob -result {schematic: *top.tcl: x1: no -vss}

test instance-missing {an instance of a cell without a device list fails} -setup {
    set path [makeFile "cell top\nport a in\ninstance x1 nothing -a a\n" top.tcl]
} -body {
    schematic::read $path
} -cleanup {
    removeFile top.tcl
} -returnCodes error -match glob -result {schematic: *top.tcl: x1: no device list for cell nothing}

test instance-loop {a cell that holds itself fails} -setup {
    set path [makeFile "cell loop\nport a in\ninstance x1 loop -a a\n" loop.tcl]
} -body {
    schematic::read $path
} -cleanup {
    removeFile loop.tcl
} -returnCodes error -match glob -result {schematic: *loop.tcl: x1: cell loop holds itself}

test stdcell-unknown {only the listed kit cells are known} -setup {
    set path [makeFile "cell top\nport a in\nstdcell x1 sg13g2_buf_1 -A a -X a -VDD a -VSS a\n" top.tcl]
} -body {
    schematic::read $path
} -cleanup {
    removeFile top.tcl
} -returnCodes error -match glob -result {schematic: *top.tcl: x1: sg13g2_buf_1 is not one of sg13g2_inv_1}

test garbled-option {an unknown option fails} -body {
    schematic::read [file join $cases schematic_garbled.tcl]
} -returnCodes error -match glob -result {schematic: *schematic_garbled.tcl: MN: unknown option -m,*}

test garbled-pin {a missing pin fails} -body {
    schematic::read [file join $cases schematic_open_gate.tcl]
} -returnCodes error -match glob -result {schematic: *schematic_open_gate.tcl: MN: no -g}

test garbled-command {an unknown command fails} -setup {
    set path [makeFile "cell typo\nport a in\nnmso M1 -w 1u -l 1u -d a -g a -s a -b a\n" typo.tcl]
} -body {
    schematic::read $path
} -cleanup {
    removeFile typo.tcl
} -returnCodes error -match glob -result {schematic: *typo.tcl: invalid command name "nmso"}

test check-write {the command writes both files, and --check then passes} -setup {
    set directory [makeDirectory written]
    file copy -force [file join $cases schematic_inverter.tcl] [file join $directory inverter.tcl]
} -body {
    run_schematic [file join $directory inverter.tcl]
    run_schematic --check [file join $directory inverter.tcl]
    lsort [glob -tails -directory $directory *]
} -cleanup {
    removeDirectory written
} -result {inverter.sch inverter.sym inverter.tcl}

test check-stale {--check names a hand-edited file and exits 1} -setup {
    set directory [makeDirectory stale]
    file copy -force [file join $cases schematic_inverter.tcl] [file join $directory inverter.tcl]
    run_schematic [file join $directory inverter.tcl]
    set channel [open [file join $directory inverter.sym] a]
    puts $channel "T {moved} 0 0 0 0 0.2 0.2 {}"
    close $channel
} -body {
    list [catch {run_schematic --check [file join $directory inverter.tcl]} message] \
        [string match {*inverter.sym differs*} $message] [string match {*inverter.sch*} $message]
} -cleanup {
    removeDirectory stale
} -result {1 1 0}

test cell-name {the cell must match its file name} -body {
    schematic::outputs [file join $cases schematic_inverter.tcl]
} -returnCodes error -match glob -result {schematic: *describes cell inverter*}

cleanupTests
