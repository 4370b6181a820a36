# Placement and wiring for the row-style front-end blocks, sourced by their layout scripts

# Grid is Magic's internal unit, 5 nm. Horizontal runs are metal3 and vertical
# ones metal2, with every via on a 0.29 um pad.
set pitch 100
set pad 29
set wire 40
set gap 42

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

proc internal {value} {
    return [expr {int(round($value * 200))}]
}

# NMOS gates sit on a 1.02 um grid and PMOS gates half way between, so gate
# risers from the two rows never meet
proc phase {kind} {
    return [expr {$kind eq "n" ? 81 : 183}]
}

# devices, placed by the left edge of their diffusion; one finger goes on the grid
proc device {name kind x y} {
    global size geometry
    lassign $size($name) width fingers
    set finger [expr {$width / $fingers}]
    set joined [expr {$fingers > 1}]
    if {!$joined} {
        set x [expr {$x + ([phase $kind] - 81 - $x) % 204}]
    }
    if {$kind eq "n"} {
        set generator sg13g2::sg13_lv_nmos
        set contacts {topc 1 botc 0}
        set origin $x
    } else {
        set generator sg13g2::sg13_lv_pmos
        set contacts {topc 0 botc 1}
        set origin [expr {$x - 62}]
    }
    box values ${origin}i ${y}i ${origin}i ${y}i
    magic::gencell $generator $name w $finger l 0.13 nf $fingers conn_gates $joined \
        viasrc 0 viadrn 0 {*}$contacts
    select cell $name
    lassign [lmap value [box values] {internal $value}] x1 y1 x2 y2
    select clear

    # stripes every 0.51 um from 0.15 um into the diffusion; the gate riser of
    # several fingers leaves their metal2 bar on the row's gate grid
    set stripes {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend stripes [expr {$x + 30 + 102 * $index}]
    }
    set first [lindex $stripes 0]
    set gatex [expr {$first + ([phase $kind] - $first) % 204}]
    if {$kind eq "n"} {
        set bottom [expr {$y1 + 36}]
        set top [expr {$y2 - 74}]
        set gatey [expr {$y2 - 30}]
        set low [expr {$bottom + 43}]
        set high [expr {min($top - 43, $gatey - 100)}]
    } else {
        set bottom [expr {$y1 + 74}]
        set top [expr {$y2 - 62}]
        set gatey [expr {$y1 + 30}]
        set low [expr {max($bottom + 43, $gatey + 100)}]
        set high [expr {$top - 43}]
    }
    set geometry($name) [list $kind $x [expr {$x + 60 + 102 * $fingers}] $bottom $top $stripes $gatex $gatey $low $high]
    return [lindex $geometry($name) 2]
}

# via cuts go in last, over the pads and wires
set vias {}
proc via {cut x y} {
    global vias pad
    set layers [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $cut]
    foreach layer $layers {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    lappend vias [list $cut $x $y]
}

# a metal2 riser from a terminal's via to its run, a wire between two pads; a
# short one is pad wide, and grows by 0.36 um in the direction given for the
# metal2 area rule
proc riser {x from to grow} {
    global pad wire
    set half [expr {$wire / 2}]
    if {abs($to - $from) < 100} {
        set half $pad
        if {abs($to - $from) < 72 && $grow != 0} {
            set to [expr {$from + $grow * 72}]
        }
    }
    rect metal2 [expr {$x - $half}] $from [expr {$x + $half}] $to
}

# a terminal on a net: via1, then metal2 to the net's run in its band
proc terminal {net band x y grow {cut via1}} {
    global height reach
    set run $height($net,$band)
    if {$cut ne ""} {
        via $cut $x $y
    }
    riser $x $y $run $grow
    via via2 $x $run
    lappend reach($net,$band) $x
}

