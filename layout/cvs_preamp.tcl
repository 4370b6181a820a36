# Cascode voltage switch preamplifier, drawn from the kit's MOS generator

set cell cvs_preamp

# sizes as in the schematic: total width (um) and fingers
set size(MN1) {2.0 2}
set size(MN2) {2.0 2}
set size(MP1) {2.0 1}
set size(MP2) {2.0 1}
set size(MN3) {3.5 2}
set size(MP3) {2.25 1}
set size(MN4) {3.0 2}
set size(MP4) {6.0 3}

# rows, left to right: device, then the nets of its contact stripes and its gate
set nrow {
    MN1 {vss xn vss} inp
    MN2 {vss xp vss} inn
    MN3 {vss yb vss} xp
    MN4 {vss out vss} yb
}
set prow {
    MP1 {vdd xn} xp
    MP2 {vdd xp} xn
    MP3 {vdd yb} xp
    MP4 {vdd out vdd out} yb
}

# Runs of each net, as levels 0.5 um apart in three bands: B from the foot of the
# NMOS stripes, M from the MN1 gate via up to the PMOS gate vias at level 3, and
# T from 0.785 um above the foot of the PMOS diffusion. A net's runs meet on
# metal4 over the named NMOS stripe. The levels were chosen by hand so that no
# two runs on a level overlap.
array set level {
    inp,M 0  inn,M 0
    xn,B 0  xn,M 1  xn,T 0
    xp,B 0  xp,M 2  xp,T 0
    yb,B 0  yb,M 1  yb,T 0
    out,B 0  out,T 0
}
set feeds {
    xn MN1 1  xp MN2 1  yb MN3 1  out MN4 1
}
set mtop 3

# grid, device placement and wiring helpers
source [file join [file dirname [info script]] rows.tcl]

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
set band0 [lindex $geometry(MN1) 8]
set middle0 [lindex $geometry(MN1) 7]

# PMOS row under the well tie
set pgate [expr {$middle0 + $mtop * $pitch}]
set pbase [expr {$pgate - 30}]
set x 0
foreach {name nets gate} $prow {
    if {$name eq "MP3"} {
        # over MN3, so its xp riser lands on MN3's gate bar instead of ending beside it
        set x [expr {max($x, [lindex $geometry(MN3) 1] + 102)}]
    }
    set x [expr {[device $name p $x $pbase] + $gap}]
}
set right [expr {max($right, $x - $gap)}]
set pbottom [lindex $geometry(MP1) 3]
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
foreach {name index} {inp 1 inn 2} {
    pin $name $index metal3 [expr {[lindex $reach($name,M) 0] - 50}] $height($name,M)
}
pin out 3 metal4 $feed(out) [expr {($height(out,B) + $height(out,T)) / 2}]
pin vdd 4 metal1 $middle [expr {$railp + 40}]
pin vss 5 metal1 $middle [expr {$rail / 2}]

save $cell
quit -noprompt
