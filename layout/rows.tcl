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

# Both rows, their runs and terminals. The block gives its sizes, rows, run levels and feeds, the
# devices whose edges set the bands (reference) and any PMOS held over an NMOS (over).
load ${cell}_devices
box values 0 0 0 0

# NMOS row over the substrate tie
set rail 72
set nbase 100
set x 0
foreach {name nets gate} $nrow {
    set x [expr {[device $name n $x $nbase] + $gap}]
}
set right [expr {$x - $gap}]
set band0 [lindex $geometry($reference(n)) 8]
set middle0 [lindex $geometry($reference(n)) 7]

# PMOS row under the well tie
set pgate [expr {$middle0 + $mtop * $pitch}]
set pbase [expr {$pgate - 30}]
set x 0
foreach {name nets gate} $prow {
    if {[info exists over($name)]} {
        # a PMOS held over the NMOS named, so its riser lands on that gate bar
        set x [expr {max($x, [lindex $geometry($over($name)) 1] + 102)}]
    }
    set x [expr {[device $name p $x $pbase] + $gap}]
}
set right [expr {max($right, $x - $gap)}]
set pbottom [lindex $geometry($reference(p)) 3]
set ptop [tcl::mathfunc::max {*}[lmap {name nets gate} $prow {lindex $geometry($name) 4}]]
set railp [expr {$ptop + 60}]

foreach key [array names level] {
    lassign [split $key ,] net band
    set base [dict get [list B $band0 M $middle0 T [expr {$pbottom + 157}]] $band]
    set height($key) [expr {$base + $level($key) * $pitch}]
}

# terminals; a stripe that shares its net with the stripe before it is joined
# to it on metal1 instead
foreach row [list $nrow $prow] {
    set previous {}
    foreach {name nets gate} $row {
        lassign $geometry($name) kind - - bottom top stripes gatex gatey low high
        if {$kind eq "n"} {
            lassign {vss B -1 1} supply band away toward
        } else {
            lassign {vdd T 1 -1} supply band away toward
        }
        set first 1
        foreach net $nets x $stripes {
            if {$net eq $supply} {
                if {$kind eq "n"} {
                    rect metal1 [expr {$x - 26}] 0 [expr {$x + 26}] [expr {$bottom + 14}]
                } else {
                    rect metal1 [expr {$x - 26}] [expr {$top - 14}] [expr {$x + 26}] $railp
                }
            } elseif {$first && $previous ne "" && [lindex $previous 0] eq $net} {
                lassign $previous - px previoustop
                rect metal1 [expr {$px - 26}] [expr {$bottom + 14}] [expr {$x + 26}] [expr {min($top, $previoustop) - 14}]
            } elseif {[info exists height($net,$band)]} {
                set y [expr {max($low, min($high, $height($net,$band)))}]
                terminal $net $band $x $y $away
            }
            set first 0
        }
        set previous [list [lindex $nets end] [lindex $stripes end] $top]

        # the generator puts the gate's via1 in place; several fingers also get a
        # metal2 bar, widened here by a pad all round, for the metal2 area rule and
        # to meet a riser of the same net that ends beside it
        if {[llength $stripes] > 2} {
            rect metal2 [expr {[lindex $stripes 0] - $pad}] [expr {$gatey - $pad}] [expr {[lindex $stripes end] + $pad}] [expr {$gatey + $pad}]
            terminal $gate M $gatex $gatey 0 ""
        } else {
            rect metal2 [expr {$gatex - $pad}] [expr {$gatey - $pad}] [expr {$gatex + $pad}] [expr {$gatey + $pad}]
            terminal $gate M $gatex $gatey $toward ""
        }
    }
}

# metal4 joins each net's runs over its NMOS stripe
foreach {net name index} $feeds {
    set x [lindex $geometry($name) 5 $index]
    set levels {}
    foreach band {B M T} {
        if {[info exists height($net,$band)]} {
            via via3 $x $height($net,$band)
            lappend reach($net,$band) $x
            lappend levels $height($net,$band)
        }
    }
    set feed($net) $x
    rect metal4 [expr {$x - $wire / 2}] [tcl::mathfunc::min {*}$levels] [expr {$x + $wire / 2}] [tcl::mathfunc::max {*}$levels]
}

# metal3 runs
foreach key [array names reach] {
    set y $height($key)
    set x1 [tcl::mathfunc::min {*}$reach($key)]
    set x2 [tcl::mathfunc::max {*}$reach($key)]
    if {$x2 - $x1 < 120} {
        set middle [expr {($x1 + $x2) / 2}]
        set x1 [expr {$middle - 60}]
        set x2 [expr {$middle + 60}]
    }
    rect metal3 $x1 [expr {$y - $wire / 2}] $x2 [expr {$y + $wire / 2}]
}

foreach entry $vias {
    lassign $entry cut x y
    rect $cut [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

# rails and ties
set left -62
set edge [expr {$right + 62}]
rect metal1 $left 0 $edge $rail
rect psd [expr {$left + 20}] 6 [expr {$edge - 20}] 66
rect psc [expr {$left + 34}] 20 [expr {$edge - 34}] 52
rect metal1 $left $railp $edge [expr {$railp + 80}]
rect nsd [expr {$left + 48}] [expr {$railp + 10}] [expr {$edge - 48}] [expr {$railp + 70}]
rect nsc [expr {$left + 62}] [expr {$railp + 24}] [expr {$edge - 62}] [expr {$railp + 56}]
rect nwell $left [expr {$pbase + 12}] $edge [expr {$railp + 118}]

# one flat cell, then the ports in the schematic's order
select top cell
expand
flatten -nolabels ${cell}_flat
load ${cell}_flat

proc pin {name index layer x y} {
    rect $layer [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    label $name c $layer
    port make $index
}
set middle [expr {$right / 2}]
