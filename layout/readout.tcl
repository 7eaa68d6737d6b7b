# Readout core: we_reg, pass_read and mirror drawn as one flat Magic cell
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/readout.tcl

# device table
# W and L in um, fingers as in the schematics cells/we_reg.sch, cells/pass_read.sch and cells/mirror.sch;
# nets are those of the readout cell (the mirror's own pd inverter output is mpdb)
set devices {
    MIB   pmos   4    4    1   ib     ib     vdda   vdda
    MT    pmos  12    4    1   tail   ib     vdda   vdda
    MA    pmos 160    5   16   fa     sense  tail   tail
    MB    pmos 160    5   16   fb     set    tail   tail
    MNA1  nmos  12.5  10    1   fa     bf     fa1    vssa
    MNA2  nmos  12.5  10    1   fa1    bf     fa2    vssa
    MNA3  nmos  12.5  10    1   fa2    bf     fa3    vssa
    MNA4  nmos  12.5  10    1   fa3    bf     vssa   vssa
    MNB1  nmos  12.5  10    1   fb     bf     fb1    vssa
    MNB2  nmos  12.5  10    1   fb1    bf     fb2    vssa
    MNB3  nmos  12.5  10    1   fb2    bf     fb3    vssa
    MNB4  nmos  12.5  10    1   fb3    bf     vssa   vssa
    MCA   nmos  40    4    4   ca     vcn    fa     vssa
    MCB   nmos  40    4    4   cb     vcn    fb     vssa
    MCA2  nmos  40    4    4   na     vcn2   ca     vssa
    MCB2  nmos  40    4    4   gate   vcn2   cb     vssa
    MPA   pmos  40    2    4   na     vcp    pa     vdda
    MPB   pmos  40    2    4   gate   vcp    pb     vdda
    MTA   pmos  20    5    2   pa     na     vdda   vdda
    MTB   pmos  20    5    2   pb     na     vdda   vdda
    MF1   pmos   2    4    1   bn     ib     vdda   vdda
    MND   nmos  20    8    2   bn     bn     vssa   vssa
    MF3   pmos   2    4    1   bf     ib     vdda   vdda
    MNF1  nmos   2.5 10    1   bf     bf     bf1    vssa
    MNF2  nmos   2.5 10    1   bf1    bf     bf2    vssa
    MNF3  nmos   2.5 10    1   bf2    bf     bf3    vssa
    MNF4  nmos   2.5 10    1   bf3    bf     vssa   vssa
    MF2   pmos   2    4    1   vcn    ib     vdda   vdda
    MCN1  nmos   5    1    1   vcn    vcn    n1     vssa
    MCN2  nmos   0.6 10    1   n1     vcn    vssa   vssa
    MNS   nmos  20    8    2   vcp    bn     vssa   vssa
    MCP1  pmos  10    1    1   vcp    vcp    p1     vdda
    MCP2  pmos   1    4    1   p1     vcp    vdda   vdda
    MV1   pmos   2    4    1   v1     v1     vdda   vdda
    MV2   pmos   2    4    1   vcn2   vcn2   v1     v1
    MVS   nmos  10    8    1   vcn2   bn     vssa   vssa
    MKA   nmos   1    1    1   fa     fa     vssa   vssa
    MKB   nmos   1    1    1   fb     fb     vssa   vssa
    MHR   pmos   0.5  4    1   hc     ib     vdda   vdda
    MHD   nmos   2    1    1   hc     det    vssa   vssa
    MCS   pmos  10    0.45 1   cx     hc     vdda   vdda
    MCC   pmos  20   20    1   cx     gate   cx     cx
    MDN   nmos   0.5  1    1   det    det    vssa   vssa
    MDM   nmos  15    1    3   xd     det    vssa   vssa
    MRF1  pmos   0.3 10    1   xd     ib     rf1    vdda
    MRF2  pmos   0.3 10    1   rf1    ib     rf2    vdda
    MRF3  pmos   0.3 10    1   rf2    ib     rf3    vdda
    MRF4  pmos   0.3 10    1   rf3    ib     vdda   vdda
    MLIM  pmos   4    4    1   ylim   ib     vdda   vdda
    MCY   nmos   3    3    1   vssa   ylim   vssa   vssa
    MSW   nmos   1    1    1   y      xd     ylim   vssa
    MYD   nmos   1   10    1   y      y      vssa   vssa
    MSINK nmos   2.5 10    1   force  y      vssa   vssa
    MYB   nmos   0.3 10    1   y      bn     vssa   vssa
    MYS   nmos   1    0.5  1   y      sinkb  vssa   vssa
    MYP   nmos   1    0.5  1   y      pd     vssa   vssa
    MXP   nmos   1    0.5  1   xd     pd     vssa   vssa
    MXS   nmos   1    0.5  1   xd     sinkb  vssa   vssa
    MGP   pmos   1    4    1   gate   pdb    vdda   vdda
    MBP   pmos   1    0.5  1   ib     pdb    vdda   vdda
    MBN   nmos   1    0.5  1   bn     pd     vssa   vssa
    MBF   nmos   1    0.5  1   bf     pd     vssa   vssa
    MI1P  pmos   1    0.5  1   pdb    pd     vdda   vdda
    MI1N  nmos   1    0.5  1   pdb    pd     vssa   vssa
    MI2P  pmos   1    0.5  1   sinkb  sink   vdda   vdda
    MI2N  nmos   1    0.5  1   sinkb  sink   vssa   vssa
    M1    pmos  10    1    2   force  gate   mirin  mirin
    MREP  pmos   2.5  1    1   det    gate   rep    rep
    MI1   pmos  16    3.2  2   x1     mirin  vdda   vdda
    MI2   pmos  16    3.2  2   x1     mirin  vdda   vdda
    MI3   pmos  16    3.2  2   x1     mirin  vdda   vdda
    MI4   pmos  16    3.2  2   x1     mirin  vdda   vdda
    MO1   pmos  16    3.2  2   x2     mirin  vdda   vdda
    MO2   pmos  16    3.2  2   x2     mirin  vdda   vdda
    MO3   pmos  16    3.2  2   x2     mirin  vdda   vdda
    MO4   pmos  16    3.2  2   x2     mirin  vdda   vdda
    MCI   pmos 200    1   20   mirin  mirin  x1     x1
    MCO   pmos 200    1   20   iout   mirin  x2     x2
    MRI   pmos  16    3.2  2   xr     rep    vdda   vdda
    MRC   pmos  50    1    5   rep    rep    xr     xr
    MPD   pmos   0.3  1    1   mirin  mpdb   vdda   vdda
    MRPD  pmos   0.3  1    1   rep    mpdb   vdda   vdda
    MIP   pmos   1    0.5  1   mpdb   pd     vdda   vdda
    MIN   nmos   1    0.5  1   mpdb   pd     vssa   vssa
}

set ports {set sense force iout sink ib pd vdda vssa}

# floorplan
# Each block is one well or one substrate patch inside its own tap ring. Rows list
# strips: a device, a series stack sharing diffusion, a common-centroid array, or a
# device padded with dummies to a given number of fingers. Rows are centred in their block.
set left_blocks {
    {pair   pmos tail {{array {MA} {MB} 4}}}
    {loads  pmos vdda {{device MPA device MTA device MTB device MPB}}}
    {mirror pmos vdda {{array {MI1 MI2 MI3 MI4} {MO1 MO2 MO3 MO4} 2}
                       {padded {MRI 10}}}}
    {pbias  pmos vdda {{device MIB device MT device MF1 device MF2 device MF3 device MLIM device MCP1 device MCP2 device MV1}
                       {stack {MRF4 MRF3 MRF2 MRF1}}
                       {device MGP device MBP device MI1P device MI2P device MPD device MRPD device MIP device MHR device MCS}}}
    {vbias  pmos v1   {{device MV2}}}
}
set right_blocks {
    {folding nmos vssa {{stack {MNA4 MNA3 MNA2 MNA1} stack {MNB1 MNB2 MNB3 MNB4}}}}
    {ncasc   nmos vssa {{device MND device MKA device MCA device MCB device MKB device MNS}
                        {device MCA2 device MCB2}}}
    {nsmall  nmos vssa {{stack {MNF1 MNF2 MNF3 MNF4} device MCN1 device MCN2 device MDN device MDM}
                        {device MSINK device MYD device MYB device MSW device MCY device MYS device MYP device MXS device MXP
                         device MBN device MBF device MI1N device MI2N device MIN device MVS device MHD}}}
    {inside  pmos x1   {{device MCI}}}
    {outside pmos x2   {{device MCO}}}
    {repcasc pmos xr   {{device MRC}}}
    {pass    pmos mirin {{device M1}}}
    {replica pmos rep  {{device MREP}}}
    {ccomp   pmos cx   {{device MCC}}}
}

# geometry in um
set region 0.54
set contact_in 0.19
set poly_out 0.18
set bar_low 0.40
set bar_high 0.80
set track_pitch 0.80
set strip_gap 1.2
set ring_margin 1.5
set ring_width 0.5
set well_margin 0.8
set block_gap 3.0

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

foreach {name kind w l fingers drain gate source body} $devices {
    set device($name) [dict create kind $kind w $w l $l fingers $fingers d $drain g $gate s $source b $body]
}

# strips
# A strip is one diffusion with its regions' nets and a gate net and bar for each finger.
# Bar top joins fingers above the diffusion, bottom below it, own gives a finger its
# own contact above it (dummies).
proc strip_device {name} {
    global device
    set d $device($name)
    set regions {}
    set fingers {}
    for {set i 0} {$i <= [dict get $d fingers]} {incr i} {
        lappend regions [dict get $d [expr {$i % 2 ? "d" : "s"}]]
    }
    for {set i 0} {$i < [dict get $d fingers]} {incr i} {
        lappend fingers [list [dict get $d g] top]
    }
    return [dict create kind [dict get $d kind] w [expr {[dict get $d w] / [dict get $d fingers]}] \
        l [dict get $d l] regions $regions fingers $fingers]
}

proc strip_stack {names} {
    global device
    set first $device([lindex $names 0])
    set second $device([lindex $names 1])
    set start [dict get $first s]
    if {$start in [list [dict get $second d] [dict get $second s]]} {
        set start [dict get $first d]
    }
    set regions [list $start]
    set fingers {}
    foreach name $names {
        set d $device($name)
        if {[dict get $d fingers] != 1 || [dict get $d w] != [dict get $first w] || [dict get $d l] != [dict get $first l]} {
            error "stack $names: $name differs in size"
        }
        set last [lindex $regions end]
        if {$last eq [dict get $d s]} {
            lappend regions [dict get $d d]
        } elseif {$last eq [dict get $d d]} {
            lappend regions [dict get $d s]
        } else {
            error "stack $names: $name does not continue the chain"
        }
        lappend fingers [list [dict get $d g] top]
    }
    return [dict create kind [dict get $first kind] w [dict get $first w] l [dict get $first l] \
        regions $regions fingers $fingers]
}

# Units of one side share drain, gate and source, so their fingers are interchangeable.
# Rows of ABBA (then BAAB) keep the centroid of both sides in the middle; the drain
# regions sit at the row ends, and each end gets a dummy finger shorted to that drain.
proc strip_arrays {units_a units_b rows} {
    global device
    set a $device([lindex $units_a 0])
    set b $device([lindex $units_b 0])
    set count_a 0
    set count_b 0
    foreach name $units_a {incr count_a [dict get $device($name) fingers]}
    foreach name $units_b {incr count_b [dict get $device($name) fingers]}
    if {$count_a != $count_b || ($count_a * 2) % $rows} {error "array $units_a / $units_b: unequal fingers"}
    if {[dict get $a s] ne [dict get $b s]} {error "array $units_a / $units_b: no common source"}
    set per_row [expr {$count_a * 2 / $rows}]
    set bar_b [expr {[dict get $a g] eq [dict get $b g] ? "top" : "bottom"}]
    set strips {}
    for {set row 0} {$row < $rows} {incr row} {
        set pattern {}
        set unit [expr {$row % 2 ? "BAAB" : "ABBA"}]
        while {[llength $pattern] < $per_row} {
            lappend pattern {*}[split $unit ""]
        }
        set pattern [lrange $pattern 0 [expr {$per_row - 1}]]
        set regions {}
        set fingers {}
        set side [expr {[lindex $pattern 0] eq "A" ? $a : $b}]
        lappend regions [dict get $side d] [dict get $side d]
        lappend fingers [list [dict get $side d] own]
        for {set i 0} {$i < $per_row} {incr i} {
            set side [expr {[lindex $pattern $i] eq "A" ? $a : $b}]
            if {$i % 2 == 0} {
                lappend regions [dict get $side s]
            } else {
                lappend regions [dict get $side d]
            }
            if {$i % 2 == 1 && $i + 1 < $per_row && [lindex $pattern $i] ne [lindex $pattern [expr {$i + 1}]]} {
                error "array pattern $pattern splits a drain"
            }
            lappend fingers [list [dict get $side g] [expr {[lindex $pattern $i] eq "A" ? "top" : $bar_b}]]
        }
        if {$per_row % 2} {error "array $units_a / $units_b: odd fingers in a row"}
        set side [expr {[lindex $pattern end] eq "A" ? $a : $b}]
        lappend regions [dict get $side d]
        lappend fingers [list [dict get $side d] own]
        lappend strips [dict create kind [dict get $a kind] w [expr {[dict get $a w] / [dict get $a fingers]}] \
            l [dict get $a l] regions $regions fingers $fingers]
    }
    return $strips
}

# The mirror's replica unit sits in the middle of a row as long as the array's, with
# dummies on its source either side, so its fingers see the same diffusion length and
# finger pitch as the array's middle pair.
proc strip_padded {name count} {
    set strip [strip_device $name]
    set regions [dict get $strip regions]
    set fingers [dict get $strip fingers]
    set source [lindex $regions 0]
    set pad [expr {$count - [llength $fingers]}]
    if {$pad < 0 || $pad % 2 || [lindex $regions end] ne $source} {
        error "padded $name: cannot pad to $count fingers"
    }
    set pad [expr {$pad / 2}]
    set dummy [list $source own]
    dict set strip regions [concat [lrepeat $pad $source] $regions [lrepeat $pad $source]]
    dict set strip fingers [concat [lrepeat $pad $dummy] $fingers [lrepeat $pad $dummy]]
    return $strip
}

# rows of strips from the floorplan lists
proc row_strips {items} {
    set strips {}
    foreach {what arg} $items {
        switch $what {
            device {lappend strips [strip_device $arg]}
            stack {lappend strips [strip_stack $arg]}
            padded {lappend strips [strip_padded {*}$arg]}
            default {error "unknown strip $what"}
        }
    }
    return $strips
}

proc block_rows {rows} {
    set result {}
    foreach row $rows {
        if {[lindex $row 0 0] eq "array"} {
            lassign $row what units_a units_b count
            foreach strip [strip_arrays $units_a $units_b $count] {
                lappend result [list $strip]
            }
        } else {
            lappend result [row_strips $row]
        }
    }
    return $result
}

# strip geometry
# Local frame: diffusion from (0, 0) to (width, w). Returns the stubs, each
# {x y net}: a Metal1 line rises from y to the channel above the row.
proc strip_width {strip} {
    global region
    set count [llength [dict get $strip fingers]]
    return [expr {($count + 1) * $region + $count * [dict get $strip l]}]
}

proc strip_has_bottom {strip} {
    foreach finger [dict get $strip fingers] {
        if {[lindex $finger 1] eq "bottom"} {return 1}
    }
    return 0
}

proc strip_stubs {strip} {
    global region
    set w [dict get $strip w]
    set l [dict get $strip l]
    set stubs {}
    set i 0
    foreach net [dict get $strip regions] {
        set x [expr {$i * ($region + $l) + $region / 2.0}]
        lappend stubs [list $x 0.02 $net sd]
        incr i
    }
    foreach bar {top bottom} {
        set members {}
        set i 0
        foreach finger [dict get $strip fingers] {
            if {[lindex $finger 1] eq $bar} {lappend members $i}
            incr i
        }
        if {![llength $members]} continue
        set k [lindex $members [expr {[llength $members] / 2}]]
        set x [expr {$k * ($region + $l) + $region + $l / 2.0}]
        set net [lindex [dict get $strip fingers] $k 0]
        lappend stubs [list $x [expr {$bar eq "top" ? $w + 0.47 : -0.73}] $net gate]
    }
    set i 0
    foreach finger [dict get $strip fingers] {
        if {[lindex $finger 1] eq "own"} {
            set x [expr {$i * ($region + $l) + $region + $l / 2.0}]
            lappend stubs [list $x [expr {$w + 0.47}] [lindex $finger 0] gate]
        }
        incr i
    }
    return $stubs
}

# drawing with the block's placement: origin and mirror in x
set place {0 0 0}

proc rect {layer x1 y1 x2 y2} {
    global place
    lassign $place ox oy mirror
    if {$mirror} {
        set gx1 [expr {$ox - $x2}]
        set gx2 [expr {$ox - $x1}]
    } else {
        set gx1 [expr {$ox + $x1}]
        set gx2 [expr {$ox + $x2}]
    }
    box values [snap $gx1] [snap [expr {$oy + $y1}]] [snap $gx2] [snap [expr {$oy + $y2}]]
    paint $layer
}

proc draw_strip {strip x0 y0} {
    global region contact_in poly_out bar_low bar_high
    set w [dict get $strip w]
    set l [dict get $strip l]
    set width [strip_width $strip]
    if {[dict get $strip kind] eq "pmos"} {
        set diff hvpdiff
        set diffc hvpdc
    } else {
        set diff hvndiff
        set diffc hvndc
    }

    # diffusion and contacts
    rect $diff $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $w}]
    set count [llength [dict get $strip regions]]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * ($region + $l) + $contact_in}]
        rect $diffc $x [expr {$y0 + 0.07}] [expr {$x + 0.16}] [expr {$y0 + $w - 0.07}]
    }

    # gate fingers and bars
    set i 0
    set span(top) {}
    set span(bottom) {}
    foreach finger [dict get $strip fingers] {
        set gx [expr {$x0 + $i * ($region + $l) + $region}]
        set bar [lindex $finger 1]
        set low [expr {$bar eq "bottom" ? $y0 - $bar_high : $y0 - $poly_out}]
        set high [expr {$bar eq "bottom" ? $y0 + $w + $poly_out : $y0 + $w + $bar_high}]
        rect poly $gx $low [expr {$gx + $l}] $high
        if {$bar ne "own"} {
            lappend span($bar) $gx [expr {$gx + $l}]
        }
        incr i
    }
    if {[llength $span(top)]} {
        rect poly [lindex [lsort -real $span(top)] 0] [expr {$y0 + $w + $bar_low}] \
            [lindex [lsort -real $span(top)] end] [expr {$y0 + $w + $bar_high}]
    }
    if {[llength $span(bottom)]} {
        rect poly [lindex [lsort -real $span(bottom)] 0] [expr {$y0 - $bar_high}] \
            [lindex [lsort -real $span(bottom)] end] [expr {$y0 - $bar_low}]
    }

    # gate contacts
    foreach stub [strip_stubs $strip] {
        lassign $stub x y net what
        if {$what ne "gate"} continue
        set cx [expr {$x0 + $x}]
        set cy [expr {$y0 + $y + 0.13}]
        rect pc [expr {$cx - 0.08}] [expr {$cy - 0.08}] [expr {$cx + 0.08}] [expr {$cy + 0.08}]
        rect m1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
    }
}

# routing
# Every stub rises on Metal1 to its net's Metal2 track in the channel above its row.
# Tracks run out of the ring to a Metal3 trunk in the spine between the two columns
# when the net leaves the channel.
proc draw_stub {x y0 y1} {
    rect m1 [expr {$x - 0.10}] $y0 [expr {$x + 0.10}] $y1
}

proc draw_via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

proc draw_track {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
}

# block layout
# Rows stack upwards, each with its channel above it. Returns the block's rows
# (strips with their x), channels (nets, track y) and extent.
proc plan_block {block} {
    global strip_gap track_pitch bar_high poly_out ring_margin ring_width
    lassign $block name kind well rows
    set ties {}
    set rows [block_rows $rows]
    set plan {}
    set y 0.0
    set width 0.0
    set count [llength $rows]
    set index 0
    foreach strips $rows {
        set bottom $poly_out
        set top 0.0
        foreach strip $strips {
            if {[strip_has_bottom $strip]} {set bottom $bar_high}
            set top [expr {max($top, [dict get $strip w] + $bar_high)}]
        }
        set base [expr {$y + $bottom}]
        set x 0.0
        set placed {}
        set nets {}
        foreach strip $strips {
            lappend placed [list $strip $x]
            foreach stub [strip_stubs $strip] {
                set net [lindex $stub 2]
                if {$net ni $nets} {lappend nets $net}
            }
            set x [expr {$x + [strip_width $strip] + $strip_gap}]
        }
        set row_width [expr {$x - $strip_gap}]
        set width [expr {max($width, $row_width)}]
        incr index
        if {$index == $count && $well ni $nets} {lappend nets $well}
        set nets [lsort $nets]
        set channel [expr {$base + $top + 0.6}]
        set tracks {}
        set i 0
        foreach net $nets {
            dict set tracks $net [expr {$channel + 0.4 + $i * $track_pitch}]
            incr i
        }
        set y [expr {$channel + [llength $nets] * $track_pitch + 0.6}]
        lappend plan [dict create base $base strips $placed tracks $tracks width $row_width]
        if {$index < $count} {
            lappend ties [expr {$y + 0.9}]
            set y [expr {$y + 0.9 + $ring_width + $ring_margin}]
        }
    }

    # centre each row on a 10 nm grid
    set centred {}
    foreach row $plan {
        set shift [expr {round(($width - [dict get $row width]) / 0.02) * 0.01}]
        set placed {}
        foreach item [dict get $row strips] {
            lassign $item strip x
            lappend placed [list $strip [expr {$x + $shift}]]
        }
        dict set row strips $placed
        lappend centred $row
    }
    set plan $centred
    return [dict create name $name kind $kind well $well rows $plan ties $ties width $width height $y]
}

# a tap ring around the block's content, its Metal1 on the tap
proc draw_ring {kind x1 y1 x2 y2 ties} {
    global ring_width
    if {$kind eq "pmos"} {
        set tap hvntap
        set tapc hvntapc
    } else {
        set tap hvptap
        set tapc hvptapc
    }
    set half [expr {$ring_width / 2.0}]
    foreach {ax1 ay1 ax2 ay2} [list \
            $x1 $y1 $x2 [expr {$y1 + $ring_width}] \
            $x1 [expr {$y2 - $ring_width}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $ring_width}] $y2 \
            [expr {$x2 - $ring_width}] $y1 $x2 $y2] {
        rect $tap $ax1 $ay1 $ax2 $ay2
    }
    set cx1 [expr {$x1 + $half}]
    set cy1 [expr {$y1 + $half}]
    set cx2 [expr {$x2 - $half}]
    set cy2 [expr {$y2 - $half}]
    set lines [list $cx1 $cy1 $cx2 $cy1 $cx1 $cy2 $cx2 $cy2 $cx1 $cy1 $cx1 $cy2 $cx2 $cy1 $cx2 $cy2]
    foreach tie $ties {
        rect $tap $x1 $tie $x2 [expr {$tie + $ring_width}]
        lappend lines $cx1 [expr {$tie + $half}] $cx2 [expr {$tie + $half}]
    }
    foreach {ax1 ay1 ax2 ay2} $lines {
        rect $tapc [expr {$ax1 - 0.08}] [expr {$ay1 - 0.08}] [expr {$ax2 + 0.08}] [expr {$ay2 + 0.08}]
        rect m1 [expr {$ax1 - 0.13}] [expr {$ay1 - 0.13}] [expr {$ax2 + 0.13}] [expr {$ay2 + 0.13}]
    }
}

# outer extent of a block around its content, in its local frame
proc block_outer {plan} {
    global ring_margin ring_width well_margin
    set edge [expr {$ring_margin + $ring_width}]
    if {[dict get $plan kind] eq "pmos"} {set edge [expr {$edge + $well_margin}]}
    return $edge
}

# placement
set plans(left) {}
set plans(right) {}
foreach column {left right} {
    foreach block [set ${column}_blocks] {
        lappend plans($column) [plan_block $block]
    }
}

# nets that need a trunk: ports, and nets in more than one channel
set seen [dict create]
foreach column {left right} {
    foreach plan $plans($column) {
        foreach row [dict get $plan rows] {
            foreach net [dict keys [dict get $row tracks]] {
                dict incr seen $net
            }
        }
    }
}
set trunk_nets {}
dict for {net count} $seen {
    if {$count > 1 || $net in $ports} {lappend trunk_nets $net}
}
foreach net $ports {
    if {$net ni $trunk_nets} {error "port $net is on no device"}
}
set inner {}
foreach net [lsort $trunk_nets] {
    if {$net ni $ports} {lappend inner $net}
}
set trunk_nets [concat $ports $inner]

# left column from x = 0, spine, right column mirrored
set left_extent 0.0
foreach plan $plans(left) {
    set outer [block_outer $plan]
    set left_extent [expr {max($left_extent, [dict get $plan width] + $outer)}]
}
set spine [expr {$left_extent + $block_gap}]
set trunk_pitch 0.8
set index 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {$spine + $index * $trunk_pitch}]
    incr index
}
set spine_end [expr {$spine + ($index - 1) * $trunk_pitch}]

# place blocks bottom-up in each column
set placed {}
foreach column {left right} {
    set y 0.0
    foreach plan $plans($column) {
        set outer [block_outer $plan]
        set oy [expr {$y + $outer}]
        if {$column eq "left"} {
            set ox $outer
            set mirror 0
        } else {
            set ox [expr {$spine_end + $block_gap + $outer + [dict get $plan width]}]
            set mirror 1
        }
        lappend placed [list $plan $ox $oy $mirror]
        set y [expr {$oy + [dict get $plan height] + $outer + $block_gap}]
    }
}

# draw
drc off
load readout -silent
select top cell
erase *

set trunk_ends [dict create]
foreach entry $placed {
    lassign $entry plan ox oy mirror
    set place [list $ox $oy $mirror]
    set width [dict get $plan width]
    set height [dict get $plan height]
    set inner_x1 [expr {-$ring_margin - $ring_width}]
    set inner_y1 [expr {-$ring_margin - $ring_width}]
    set inner_x2 [expr {$width + $ring_margin + $ring_width}]
    set inner_y2 [expr {$height + $ring_margin + $ring_width}]
    set ring_x [expr {$inner_x2 - $ring_width / 2.0}]

    # well and ring
    if {[dict get $plan kind] eq "pmos"} {
        rect nwell [expr {$inner_x1 - $well_margin}] [expr {$inner_y1 - $well_margin}] \
            [expr {$inner_x2 + $well_margin}] [expr {$inner_y2 + $well_margin}]
    }
    draw_ring [dict get $plan kind] $inner_x1 $inner_y1 $inner_x2 $inner_y2 [dict get $plan ties]

    # trunk x in the block's frame
    foreach net $trunk_nets {
        set local($net) [expr {$mirror ? $ox - $trunk_x($net) : $trunk_x($net) - $ox}]
    }

    set last [expr {[llength [dict get $plan rows]] - 1}]
    set index 0
    foreach row [dict get $plan rows] {
        set base [dict get $row base]
        set tracks [dict get $row tracks]
        set reach [dict create]
        foreach item [dict get $row strips] {
            lassign $item strip x0
            draw_strip $strip $x0 $base
            foreach stub [strip_stubs $strip] {
                lassign $stub x y net what
                set sx [expr {$x0 + $x}]
                set ty [dict get $tracks $net]
                draw_stub $sx [expr {$base + $y}] [expr {$ty + 0.15}]
                draw_via1 $sx $ty
                dict lappend reach $net $sx
            }
        }

        # the ring joins its well net's track at the ring's channel side
        set well [dict get $plan well]
        if {$index == $last} {
            draw_via1 $ring_x [dict get $tracks $well]
            dict lappend reach $well $ring_x
        }

        # tracks out to the trunks
        dict for {net ty} $tracks {
            set xs [lsort -real [dict get $reach $net]]
            set x1 [expr {[lindex $xs 0] - 0.25}]
            set x2 [expr {[lindex $xs end] + 0.25}]
            # The right column crosses the spine on Metal4, because on Metal2 its
            # tracks would overlap the left column's between two trunks.
            if {$net in $trunk_nets && $mirror} {
                set edge [expr {$width + [block_outer $plan] + 1.0}]
                set x2 [expr {$edge + 0.25}]
                rect via2 [expr {$edge - 0.10}] [expr {$ty - 0.10}] [expr {$edge + 0.10}] [expr {$ty + 0.10}]
                rect m3 [expr {$edge - 0.15}] [expr {$ty - 0.15}] [expr {$edge + 0.65}] [expr {$ty + 0.15}]
                rect via3 [expr {$edge + 0.40}] [expr {$ty - 0.10}] [expr {$edge + 0.60}] [expr {$ty + 0.10}]
                rect m4 [expr {$edge + 0.35}] [expr {$ty - 0.14}] [expr {$local($net) + 0.25}] [expr {$ty + 0.14}]
                rect via3 [expr {$local($net) - 0.10}] [expr {$ty - 0.10}] [expr {$local($net) + 0.10}] [expr {$ty + 0.10}]
            } elseif {$net in $trunk_nets} {
                set x2 [expr {$local($net) + 0.25}]
                rect via2 [expr {$local($net) - 0.10}] [expr {$ty - 0.10}] [expr {$local($net) + 0.10}] [expr {$ty + 0.10}]
            }
            if {$net in $trunk_nets} {
                set gy [expr {$oy + $ty}]
                if {[dict exists $trunk_ends $net]} {
                    lassign [dict get $trunk_ends $net] low high
                    dict set trunk_ends $net [list [expr {min($low, $gy)}] [expr {max($high, $gy)}]]
                } else {
                    dict set trunk_ends $net [list $gy $gy]
                }
            }
            if {$x2 - $x1 < 0.6} {set x2 [expr {$x1 + 0.6}]}
            draw_track $x1 $x2 $ty
        }
        incr index
    }
}

# trunks and port labels
set place {0 0 0}
set top 0.0
dict for {net ends} $trunk_ends {
    set top [expr {max($top, [lindex $ends 1])}]
}
foreach net $trunk_nets {
    lassign [dict get $trunk_ends $net] low high
    set x $trunk_x($net)
    if {$net in $ports} {set high [expr {$top + 1.0}]}
    rect m3 [expr {$x - 0.15}] [expr {$low - 0.25}] [expr {$x + 0.15}] [expr {$high + 0.25}]
}
set index 1
foreach net $ports {
    set x $trunk_x($net)
    box values [snap [expr {$x - 0.15}]] [snap [expr {$top + 0.75}]] [snap [expr {$x + 0.15}]] [snap [expr {$top + 1.25}]]
    label $net c m3
    port make $index
    incr index
}

# write
select top cell
puts "readout: [box width] x [box height] um"
file mkdir build/gds build/layout
gds write build/gds/readout.gds
save build/layout/readout.mag
quit -noprompt
