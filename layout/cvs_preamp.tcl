# Cascode voltage switch preamplifier, drawn from the kit's MOS generator

set cell cvs_preamp

# sizes as in the schematic: total width (um) and fingers
set size(MN1) {2.0 2}
set size(MN2) {2.0 2}
set size(MP1) {2.0 1}
set size(MP2) {2.0 1}
set size(MN3) {1.5 1}
set size(MP3) {1.5 1}
set size(MN4) {2.0 2}
set size(MP4) {4.0 2}

# rows, left to right: device, then the nets of its contact stripes and its gate
set nrow {
    MN1 {vss xn vss} inp
    MN2 {vss xp vss} inn
    MN3 {vss yb} xp
    MN4 {vss out vss} yb
}
set prow {
    MP1 {vdd xn} xp
    MP2 {vdd xp} xn
    MP3 {vdd yb} xp
    MP4 {vdd out vdd} yb
}

# PMOS placed under the NMOS of the same output, so out and yb run straight up
set palign {MP3 MN3 MP4 MN4}

# Grid is Magic's internal unit, 5 nm. Tracks are 0.5 um apart, and every via
# lands on a 0.29 um pad. Horizontal runs are metal3 and vertical runs metal2,
# while metal4 joins a net's runs in the three bands (under the NMOS, between
# the rows, over the PMOS).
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

# devices, placed by the left edge of their diffusion
proc device {name kind x y} {
    global size geometry
    lassign $size($name) width fingers
    set finger [expr {$width / $fingers}]
    set joined [expr {$fingers > 1}]
    if {$kind eq "n"} {
        set generator sg13g2::sg13_lv_nmos
        set contacts {topc 1 botc 0}
        set origin [expr {$x}]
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

    # stripes every 0.51 um from 0.15 um into the diffusion; the gate via sits mid-gate
    set stripes {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend stripes [expr {$x + 30 + 102 * $index}]
    }
    set gatex [expr {$x + 30 + 51 * $fingers}]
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

# a metal2 riser from a terminal's via to its track; a short one grows away from
# the gate until it meets the metal2 area rule
proc riser {x from to away} {
    global pad
    if {abs($to - $from) < 72 && $away != 0} {
        set to [expr {$from + $away * 72}]
    }
    rect metal2 [expr {$x - $pad}] $from [expr {$x + $pad}] $to
}

# a terminal on a net: via1, then metal2 to the net's run in its band
proc terminal {net band x y away {cut via1}} {
    global track reach
    set level $track($net,$band)
    if {$cut ne ""} {
        via $cut $x $y
    }
    riser $x $y $level $away
    via via2 $x $level
    lappend reach($net,$band) $x
}

load ${cell}_devices
box values 0 0 0 0

# NMOS row over the substrate tie, PMOS row under the well tie
set rail 72
set nbase 100
set x 0
foreach {name nets gate} $nrow {
    set right [device $name n $x $nbase]
    set x [expr {$right + $gap}]
}
set nright [expr {$x - $gap}]

set band0 [lindex $geometry(MN1) 8]
set middle0 [lindex $geometry(MN1) 7]
set pgate [expr {$middle0 + 2 * $pitch}]
set pbase [expr {$pgate - 30}]
set x 0
foreach {name nets gate} $prow {
    if {[dict exists $palign $name]} {
        set x [lindex $geometry([dict get $palign $name]) 1]
    }
    set right [device $name p $x $pbase]
    set x [expr {$right + $gap}]
}
set pright [expr {$x - $gap}]
set right [expr {max($nright, $pright)}]
set ptop [tcl::mathfunc::max {*}[lmap {name nets gate} $prow {lindex $geometry($name) 4}]]
set pvia [expr {$ptop - 43}]
set railp [expr {$ptop + 60}]

# runs of each net in its bands: B under the NMOS, M between the rows, T over the PMOS
array set track [list \
    xn,B $band0  xn,M [expr {$middle0 + 2 * $pitch}]  xn,T $pvia \
    xp,B $band0  xp,M [expr {$middle0 + $pitch}]  xp,T [expr {$pvia - $pitch}] \
    yb,B $band0  yb,M $middle0  yb,T [expr {$pvia - $pitch}] \
    out,B $band0  out,T $pvia \
    inp,M $middle0  inn,M $middle0 \
]
foreach {net name} {xn MN1 xp MN2 yb MN3 out MN4} {
    set feed($net) [lindex $geometry($name) 5 1]
}

# terminals
foreach row [list $nrow $prow] {
    foreach {name nets gate} $row {
        lassign $geometry($name) kind - - bottom top stripes gatex gatey low high
        if {$kind eq "n"} {
            lassign {vss B -1 1} supply band away toward
        } else {
            lassign {vdd T 1 -1} supply band away toward
        }
        foreach net $nets x $stripes {
            if {$net eq $supply} {
                if {$kind eq "n"} {
                    rect metal1 [expr {$x - 26}] 0 [expr {$x + 26}] [expr {$bottom + 14}]
                } else {
                    rect metal1 [expr {$x - 26}] [expr {$top - 14}] [expr {$x + 26}] $railp
                }
                continue
            }
            set y [expr {max($low, min($high, $track($net,$band)))}]
            terminal $net $band $x $y $away
        }
        # the generator puts the gate's via1 in place; two fingers also get a
        # metal2 bar, widened here to a pad's height for the metal2 area rule
        if {[llength $stripes] > 2} {
            rect metal2 [lindex $stripes 0] [expr {$gatey - $pad}] [lindex $stripes end] [expr {$gatey + $pad}]
            terminal $gate M $gatex $gatey 0 ""
        } else {
            rect metal2 [expr {$gatex - $pad}] [expr {$gatey - $pad}] [expr {$gatex + $pad}] [expr {$gatey + $pad}]
            terminal $gate M $gatex $gatey $toward ""
        }
    }
}

# metal4 joins each net's runs
foreach net [array names feed] {
    set levels {}
    foreach band {B M T} {
        if {[info exists track($net,$band)]} {
            via via3 $feed($net) $track($net,$band)
            lappend reach($net,$band) $feed($net)
            lappend levels $track($net,$band)
        }
    }
    set x $feed($net)
    rect metal4 [expr {$x - $wire / 2}] [tcl::mathfunc::min {*}$levels] [expr {$x + $wire / 2}] [tcl::mathfunc::max {*}$levels]
}

# metal3 runs
foreach key [array names reach] {
    set y $track($key)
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
pin inp 1 metal3 [lindex $geometry(MN1) 6] $track(inp,M)
pin inn 2 metal3 [lindex $geometry(MN2) 6] $track(inn,M)
pin out 3 metal4 $feed(out) [expr {($track(out,B) + $track(out,T)) / 2}]
pin vdd 4 metal1 $middle [expr {$railp + 40}]
pin vss 5 metal1 $middle [expr {$rail / 2}]

save $cell
quit -noprompt
