# Leaf-cell schematic and symbol writer for xschem

namespace eval schematic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable columns 6
    variable pitch_x 300
    variable pitch_y 250
    variable header "v {xschem version=3.4.7 file_version=1.2}"
    variable pins {in ipin.sym out opin.sym inout iopin.sym}
    variable reading {}

    # kit standard cells with the pin positions of their xschem symbols
    variable stdcells {
        sg13g2_inv_1 {A {-40 0} Y {40 0}}
    }
}

# device-list commands, run in a safe interpreter
proc schematic::options {name arguments allowed required} {
    if {[llength $arguments] % 2} {
        error "$name: options come in pairs"
    }
    set result {}
    foreach {option value} $arguments {
        if {$option ni $allowed} {
            error "$name: unknown option $option, expected one of [join $allowed {, }]"
        }
        if {[dict exists $result $option]} {
            error "$name: $option given twice"
        }
        dict set result $option $value
    }
    foreach option $required {
        if {![dict exists $result $option]} {
            error "$name: no $option"
        }
    }
    return $result
}

proc schematic::check_net {name net} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
        error "$name: bad net name '$net'"
    }
}

proc schematic::check_size {name option value} {
    if {![regexp {^[0-9]+(\.[0-9]+)?u$} $value]} {
        error "$name: $option $value is not a size in um such as 0.45u"
    }
}

# xschem reads the text record between braces, so the reason may hold none
proc schematic::reason {name values} {
    if {![dict exists $values -why]} {
        return ""
    }
    set why [dict get $values -why]
    if {[regexp {[{}\\]} $why]} {
        error "$name: -why holds a brace or a backslash"
    }
    return $why
}

proc schematic::add_device {model name record} {
    variable current
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "bad device name '$name'"
    }
    foreach device [dict get $current devices] {
        if {[dict get $device name] eq $name} {
            error "$name: device given twice"
        }
    }
    dict set record name $name
    dict set record kind $model
    dict lappend current devices $record
}

proc schematic::cell_command {name} {
    variable current
    if {[dict get $current cell] ne ""} {
        error "cell given twice"
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "bad cell name '$name'"
    }
    dict set current cell $name
}

proc schematic::port_command {net direction} {
    variable pins
    variable current
    check_net port $net
    if {![dict exists $pins $direction]} {
        error "port $net: direction $direction is not in, out or inout"
    }
    foreach port [dict get $current ports] {
        if {[lindex $port 0] eq $net} {
            error "port $net given twice"
        }
    }
    dict lappend current ports [list $net $direction]
}

proc schematic::mos_command {kind name args} {
    set values [options $name $args {-w -l -ng -d -g -s -b -why} {-w -l -d -g -s -b}]
    check_size $name -w [dict get $values -w]
    check_size $name -l [dict get $values -l]
    set fingers [expr {[dict exists $values -ng] ? [dict get $values -ng] : 1}]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$name: -ng $fingers is not a finger count"
    }
    foreach pin {-d -g -s -b} {
        check_net $name [dict get $values $pin]
    }
    add_device $kind $name [dict create \
        w [dict get $values -w] l [dict get $values -l] ng $fingers \
        d [dict get $values -d] g [dict get $values -g] \
        s [dict get $values -s] b [dict get $values -b] \
        why [reason $name $values]]
}

proc schematic::cmim_command {name args} {
    set values [options $name $args {-w -l -top -bottom -why} {-w -l -top -bottom}]
    check_size $name -w [dict get $values -w]
    check_size $name -l [dict get $values -l]
    foreach pin {-top -bottom} {
        check_net $name [dict get $values $pin]
    }
    add_device cmim $name [dict create \
        w [dict get $values -w] l [dict get $values -l] \
        top [dict get $values -top] bottom [dict get $values -bottom] \
        why [reason $name $values]]
}

# A wire load returns to vssa unless -ground names another net.
proc schematic::wireload_command {name args} {
    set values [options $name $args {-c -net -ground -why} {-c -net}]
    if {![regexp {^[0-9]+(\.[0-9]+)?[fp]$} [dict get $values -c]]} {
        error "$name: -c [dict get $values -c] is not a capacitance such as 10f"
    }
    set ground [expr {[dict exists $values -ground] ? [dict get $values -ground] : "vssa"}]
    check_net $name [dict get $values -net]
    check_net $name $ground
    add_device wireload $name [dict create \
        c [dict get $values -c] net [dict get $values -net] ground $ground \
        why [reason $name $values]]
}

proc schematic::instance_pins {name pins values} {
    set result {}
    foreach pin $pins {
        lassign $pin port direction x y
        set net [dict get $values -$port]
        check_net $name $net
        lappend result [list $port $net $x $y]
    }
    return $result
}

# Another cell of the project, placed on the symbol that its own device list types out
proc schematic::instance_command {name cell args} {
    variable current
    variable reading
    if {![regexp {^[a-z][a-z0-9_]*$} $cell]} {
        error "$name: bad cell name '$cell'"
    }
    set path [file join [file dirname [lindex $reading end]] $cell.tcl]
    if {![file readable $path]} {
        error "$name: no device list for cell $cell"
    }
    if {[file normalize $path] in $reading} {
        error "$name: cell $cell holds itself"
    }
    set outer $current
    try {
        set ports [dict get [read $path] ports]
    } finally {
        set current $outer
    }
    set pins [symbol_pins $ports]
    set allowed {-why}
    foreach pin $pins {
        lappend allowed -[lindex $pin 0]
    }
    set values [options $name $args $allowed [lrange $allowed 1 end]]
    add_device instance $name [dict create \
        cell $cell pins [instance_pins $name $pins $values] why [reason $name $values]]
}

# The kit symbols take the supplies as VDD and VSS attributes, so these get no label.
proc schematic::stdcell_command {name cell args} {
    variable stdcells
    if {![dict exists $stdcells $cell]} {
        error "$name: $cell is not one of [join [dict keys $stdcells] {, }]"
    }
    set pins {}
    set allowed {}
    dict for {pin position} [dict get $stdcells $cell] {
        lappend pins [list $pin {} {*}$position]
        lappend allowed -$pin
    }
    set values [options $name $args [list {*}$allowed -VDD -VSS -why] [list {*}$allowed -VDD -VSS]]
    foreach supply {-VDD -VSS} {
        check_net $name [dict get $values $supply]
    }
    add_device stdcell $name [dict create \
        cell $cell pins [instance_pins $name $pins $values] \
        vdd [dict get $values -VDD] vss [dict get $values -VSS] why [reason $name $values]]
}

# Returns the cell as a dict of cell, source, ports {net direction} and devices.
proc schematic::read {path} {
    variable root
    variable current
    variable reading
    if {![file readable $path]} {
        error "schematic: no device list $path"
    }
    set channel [open $path r]
    set script [::read $channel]
    close $channel

    set source [file normalize $path]
    if {[string first $root/ $source] == 0} {
        set source [string range $source [string length $root/] end]
    }
    set current [dict create cell "" source $source ports {} devices {}]

    set interpreter [interp create -safe]
    foreach {command target} {
        cell cell_command port port_command cmim cmim_command wireload wireload_command
        instance instance_command stdcell stdcell_command
    } {
        interp alias $interpreter $command {} schematic::$target
    }
    interp alias $interpreter pmos {} schematic::mos_command pmos
    interp alias $interpreter nmos {} schematic::mos_command nmos
    lappend reading [file normalize $path]
    set failed [catch {interp eval $interpreter $script} message]
    set reading [lrange $reading 0 end-1]
    interp delete $interpreter
    if {$failed} {
        error "schematic: $path: $message"
    }

    if {[dict get $current cell] eq ""} {
        error "schematic: $path: no cell"
    }
    if {![llength [dict get $current ports]]} {
        error "schematic: $path: no port"
    }
    if {![llength [dict get $current devices]]} {
        error "schematic: $path: no device"
    }
    return $current
}

proc schematic::label {x y net flip} {
    variable labels
    incr labels
    return "C {lab_pin.sym} $x $y 0 $flip {name=l$labels lab=$net}"
}

proc schematic::note {text x y} {
    return "T {$text} $x $y 0 0 0.2 0.2 {}"
}

# The lab_pin offsets are the pin positions of the sg13g2_pr symbols.
proc schematic::device_lines {device x y} {
    set lines {}
    set why [dict get $device why]
    switch [dict get $device kind] {
        nmos - pmos {
            set model sg13_hv_[dict get $device kind]
            lappend lines "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=[dict get $device name]\
                l=[dict get $device l] w=[dict get $device w] ng=[dict get $device ng] m=1\
                model=$model spiceprefix=X}"
            if {[dict get $device kind] eq "nmos"} {
                set top [dict get $device d]
                set bottom [dict get $device s]
            } else {
                set top [dict get $device s]
                set bottom [dict get $device d]
            }
            lappend lines [label [expr {$x + 20}] [expr {$y - 30}] $top 1]
            lappend lines [label [expr {$x - 20}] $y [dict get $device g] 0]
            lappend lines [label [expr {$x + 20}] [expr {$y + 30}] $bottom 1]
            lappend lines [label [expr {$x + 20}] $y [dict get $device b] 1]
            if {$why ne ""} {
                lappend lines [note $why [expr {$x + 50}] [expr {$y - 20}]]
            }
        }
        cmim {
            # the MIM model takes metres, so 58u is written as 58e-6
            set w [string trimright [dict get $device w] u]e-6
            set l [string trimright [dict get $device l] u]e-6
            lappend lines "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=[dict get $device name]\
                model=cap_cmim w=$w l=$l m=1 spiceprefix=X}"
            lappend lines [label $x [expr {$y - 30}] [dict get $device top] 1]
            lappend lines [label $x [expr {$y + 30}] [dict get $device bottom] 1]
            if {$why ne ""} {
                lappend lines [note $why [expr {$x + 30}] [expr {$y - 10}]]
            }
        }
        instance - stdcell {
            if {[dict get $device kind] eq "instance"} {
                lappend lines "C {[dict get $device cell].sym} $x $y 0 0 {name=[dict get $device name]}"
                set top [expr {$y - 60}]
            } else {
                lappend lines "C {sg13g2_stdcells/[dict get $device cell].sym} $x $y 0 0\
                    {name=[dict get $device name] VDD=[dict get $device vdd]\
                    VSS=[dict get $device vss] prefix=sg13g2_}"
                set top [expr {$y - 50}]
            }
            foreach pin [dict get $device pins] {
                lassign $pin port net dx dy
                lappend lines [label [expr {$x + $dx}] [expr {$y + $dy}] $net [expr {$dx > 0}]]
            }
            if {$why ne ""} {
                lappend lines [note $why [expr {$x - 60}] $top]
            }
        }
        wireload {
            lappend lines "C {capa.sym} $x $y 0 0 {name=[dict get $device name] m=1\
                value=[dict get $device c] footprint=1206 device=\"ceramic capacitor\"}"
            lappend lines [label $x [expr {$y - 30}] [dict get $device net] 1]
            lappend lines [label $x [expr {$y + 30}] [dict get $device ground] 1]
            if {$why ne ""} {
                lappend lines [note $why [expr {$x + 30}] [expr {$y - 10}]]
            }
        }
    }
    return $lines
}

proc schematic::sch_text {cell} {
    variable header
    variable pins
    variable columns
    variable pitch_x
    variable pitch_y
    variable labels 0

    set lines [list $header "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {Typed out by scripts/schematic.tcl from [dict get $cell source].\
        Edit the device list, not this file.} -400 -300 0 0 0.3 0.3 {}"

    # ports in file order, which xschem keeps as the .subckt order
    set y -200
    set number 0
    foreach port [dict get $cell ports] {
        lassign $port net direction
        incr number
        lappend lines "C {[dict get $pins $direction]} -400 $y 0 0 {name=p$number lab=$net}"
        incr y 40
    }

    set index 0
    foreach device [dict get $cell devices] {
        set x [expr {$pitch_x * ($index % $columns)}]
        set y [expr {$pitch_y * ($index / $columns)}]
        lappend lines {*}[device_lines $device $x $y]
        incr index
    }
    return [join $lines \n]\n
}

# Returns {net direction x y} for each port, inputs on the left and all other
# pins on the right, each side from the top in port order.
proc schematic::symbol_pins {ports} {
    set left 0
    set right 0
    set pins {}
    foreach port $ports {
        lassign $port net direction
        if {$direction eq "in"} {
            lappend pins [list $net $direction -80 [expr {20 * $left}]]
            incr left
        } else {
            lappend pins [list $net $direction 80 [expr {20 * $right}]]
            incr right
        }
    }
    return $pins
}

proc schematic::symbol_bottom {pins} {
    set bottom 0
    foreach pin $pins {
        set bottom [expr {max($bottom, [lindex $pin 3] + 20)}]
    }
    return $bottom
}

proc schematic::sym_text {cell} {
    variable header
    set pins [symbol_pins [dict get $cell ports]]
    set bottom [symbol_bottom $pins]

    set lines [list $header "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}"]
    lappend lines "P 4 5 -60 -20 60 -20 60 $bottom -60 $bottom -60 -20 {}"
    set boxes {}
    set body {}
    foreach pin $pins {
        lassign $pin net direction x y
        if {$direction eq "in"} {
            lappend body "L 4 -80 $y -60 $y {}" "T {$net} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        } else {
            lappend body "L 4 60 $y 80 $y {}" "T {$net} 55 [expr {$y - 6}] 0 1 0.2 0.2 {}"
        }
        lappend boxes "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}]\
            [expr {$y + 2.5}] {name=$net dir=$direction}"
    }
    lappend lines {*}$boxes {*}$body
    lappend lines "T {@symname} -40 [expr {$bottom + 5}] 0 0 0.25 0.25 {}"
    lappend lines "T {@name} -40 -35 0 0 0.25 0.25 {}"
    return [join $lines \n]\n
}

# Returns {path text} for the .sch and the .sym beside the device list.
proc schematic::outputs {path} {
    set cell [read $path]
    set name [dict get $cell cell]
    if {[file rootname [file tail $path]] ne $name} {
        error "schematic: $path describes cell $name, but xschem names the subcircuit after the file"
    }
    set stem [file join [file dirname $path] $name]
    list $stem.sch [sch_text $cell] $stem.sym [sym_text $cell]
}

proc schematic::slurp {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [::read $channel]
    close $channel
    return $text
}

proc schematic::write {path} {
    foreach {output text} [outputs $path] {
        set channel [open $output w]
        fconfigure $channel -translation binary
        puts -nonewline $channel $text
        close $channel
    }
}

# Returns the outputs that differ from what the device list gives.
proc schematic::check {path} {
    set stale {}
    foreach {output text} [outputs $path] {
        if {[slurp $output] ne $text} {
            lappend stale $output
        }
    }
    return $stale
}

if {[info exists argv0] && [file tail $argv0] eq "schematic.tcl"} {
    set checking [expr {[lindex $argv 0] eq "--check"}]
    set paths [lrange $argv $checking end]
    if {![llength $paths]} {
        puts stderr "usage: tclsh scripts/schematic.tcl ?--check? cells/NAME.tcl ..."
        exit 2
    }
    set status 0
    foreach path $paths {
        if {[catch {
            if {$checking} {
                foreach output [schematic::check $path] {
                    puts stderr "schematic: $output differs from $path"
                    set status 1
                }
            } else {
                schematic::write $path
            }
        } message]} {
            puts stderr $message
            exit 1
        }
    }
    exit $status
}
