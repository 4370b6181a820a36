# MCML divide-by-2, drawn from the kit's device generators

# device sizes (w is the schematic's total width)
set l_mos 0.13
set sense_w 4.5
set sense_nf 3
set latch_w 7.5
set latch_nf 3
set clock_w 6.0
set clock_nf 4
set diode_w 2.0
set diode_nf 1
set load_w 1.0
set load_l 3.6
set bleed_w 0.5
set bleed_l 20.0
set cap_w 8.0
set cap_l 8.0

# wiring
set track_pitch 0.6
set track_half 0.15
set device_gap 0.5
set cap_gap 0.8

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# via of the given type, centred on a point
proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# stacked vias with a landing pad on every metal between two of them
proc stack {x y vias} {
    foreach layer $vias {
        via $layer $x $y
    }
    foreach {low high pad} {via1 via2 metal2 via2 via3 metal3 via3 via4 metal4} {
        if {$low in $vias && $high in $vias} {
            via $pad $x $y 0.2
        }
    }
}

proc bbox {name} {
    select cell $name
    return [box values]
}

proc place {x y args} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell {*}$args
    return [bbox [lindex $args 1]]
}

# Magic writes rppd without EXTBlock (111/0), so every resistor's box, grown by 0.18 um,
# goes out as a mask hint on the flat cell.
set extblock {}
proc put {name x y} {
    global extblock
    select cell $name
    move to [snap $x]um [snap $y]um
    set b [box values]
    if {[string match xr* $name]} {
        lassign $b x1 y1 x2 y2
        lappend extblock [snap [expr {$x1 - 0.18}]] [snap [expr {$y1 - 0.18}]] [snap [expr {$x2 + 0.18}]] [snap [expr {$y2 + 0.18}]]
    }
    return $b
}

load divide_by_2_draft
select top cell
box 0 0 0 0

# MOS row, mirrored about the bias diode
# name, size, drain, gate, source
set row {
    xms1 sense mn outn sm
    xml1 latch mn mp lm
    xml2 latch mp mn lm
    xms2 sense mp outp sm
    xmc1 clock sm ckp vss
    xmc2 clock lm ckn vss
    xmd diode ibias ibias vss
    xmc3 clock ss ckn vss
    xmc4 clock ls ckp vss
    xms3 sense outn mp ss
    xml3 latch outn outp ls
    xml4 latch outp outn ls
    xms4 sense outp mn ss
}

set x 0
set row_top 0
foreach {name kind drain gate source} $row {
    set w [set ${kind}_w]
    set nf [set ${kind}_nf]
    set b [place $x 0 sg13g2::sg13_lv_nmos $name w [expr {$w / $nf}] l $l_mos nf $nf topc 0 botc 1]
    dict set mos $name [list $b $nf $drain $gate $source]
    set x [expr {[lindex $b 2] + $device_gap}]
    set row_top [expr {max($row_top, [lindex $b 3])}]
}
set row_left 0
set row_right [expr {$x - $device_gap}]
set row_middle [expr {($row_left + $row_right) / 2.0}]

# stripes and gates of a placed MOS, from its box
proc stripe_x {b i} {
    return [expr {[lindex $b 0] + 0.15 + $i * 0.51}]
}

# substrate ring around the MOS row
set ring_in 0.4
set ring_width 0.42
set ring_bottom [expr {-$ring_in - $ring_width}]
set ring_top [expr {$row_top + $ring_in}]
set ring_left [expr {$row_left - $ring_in - $ring_width}]
set ring_right [expr {$row_right + $ring_in}]
proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
}
tap $ring_left $ring_bottom [expr {$ring_right + $ring_width}] [expr {$ring_bottom + $ring_width}]
tap $ring_left $ring_top [expr {$ring_right + $ring_width}] [expr {$ring_top + $ring_width}]
tap $ring_left $ring_bottom [expr {$ring_left + $ring_width}] [expr {$ring_top + $ring_width}]
tap $ring_right $ring_bottom [expr {$ring_right + $ring_width}] [expr {$ring_top + $ring_width}]

# channels: drains and sources above the row, gates below it
set top_base [expr {$ring_top + $ring_width + 0.5}]
set gate_base [expr {$ring_bottom - 0.5}]
set top_tracks {sm 0 ss 0 lm 1 ls 1 mn 2 outn 2 mp 3 outp 3}
set gate_tracks {outn 0 outp 1 mn 2 mp 3 ckp 4 ckn 5 ibias 6}
foreach {net k} $top_tracks {
    dict set top_y $net [expr {$top_base + $k * $track_pitch}]
}
foreach {net k} $gate_tracks {
    dict set gate_y $net [expr {$gate_base - $k * $track_pitch}]
}

# every point that lands on a track, as {channel net} -> x list
proc land {channel net x} {
    global landings
    dict lappend landings [list $channel $net] $x
}
set landings [dict create]

# sources, drains and gates
dict for {name info} $mos {
    lassign $info b nf drain gate source
    set bottom [lindex $b 1]
    set diff_bottom [expr {$bottom + 0.37}]
    set diff_top [expr {[lindex $b 3] - 0.18}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [stripe_x $b $i]
        set net [expr {$i % 2 ? $source : $drain}]
        if {$net eq "vss"} {
            rect metal1 [expr {$sx - 0.13}] [expr {$diff_top - 0.3}] [expr {$sx + 0.13}] [expr {$ring_top + 0.2}]
        } elseif {$net eq "ibias"} {
            rect metal2 [expr {$sx - 0.1}] [expr {$bottom + 0.005}] [expr {$sx + 0.1}] [expr {$diff_bottom + 0.3}]
            rect metal2 [expr {$sx - 0.1}] [expr {$bottom + 0.005}] [expr {[stripe_x $b [expr {$i + 0.5}]] + 0.1}] [expr {$bottom + 0.295}]
        } else {
            set ty [dict get $top_y $net]
            rect metal2 [expr {$sx - 0.1}] [expr {$diff_top - 0.3}] [expr {$sx + 0.1}] [expr {$ty + 0.15}]
            via via2 $sx $ty
            land top $net $sx
        }
    }

    # gate pads joined on metal1, each dropped to its track
    set first [stripe_x $b 0.5]
    set last [stripe_x $b [expr {$nf - 0.5}]]
    rect metal1 [expr {$first - 0.215}] [expr {$bottom + 0.045}] [expr {$last + 0.215}] [expr {$bottom + 0.255}]
    set gy [dict get $gate_y $gate]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [stripe_x $b [expr {$i + 0.5}]]
        rect metal2 [expr {$gx - 0.1}] [expr {$gy - 0.15}] [expr {$gx + 0.1}] [expr {$bottom + 0.2}]
        via via2 $gx $gy
        land gate $gate $gx
    }
}

# coupling and bias capacitors under the gate channel, bias one in the middle
set cap_top [expr {[dict get $gate_y ibias] - 1.2}]
# generated cells land apart first, since Magic refuses a cell on an exact copy of itself
set scratch -100
foreach name {xcc1 xcd xcc2} {
    place $scratch -100 sg13g2::cap_cmim $name w $cap_w l $cap_l
    set scratch [expr {$scratch - 20}]
}
set cb [bbox xcd]
set cap_width [expr {[lindex $cb 2] - [lindex $cb 0]}]
set cap_height [expr {[lindex $cb 3] - [lindex $cb 1]}]
set cap_bottom [expr {$cap_top - $cap_height}]
set cd [put xcd [expr {$row_middle - $cap_width / 2.0}] $cap_bottom]
set cc1 [put xcc1 [expr {[lindex $cd 0] - $cap_gap - $cap_width}] $cap_bottom]
set cc2 [put xcc2 [expr {[lindex $cd 2] + $cap_gap}] $cap_bottom]

# clock taps on the bottom plates, 1.1 um clear of the MIM (via4 rule)
set ckp_x [expr {[lindex $cc1 2] - 0.9}]
set ckn_x [expr {[lindex $cc2 0] + 0.9}]
foreach {net cx} [list ckp $ckp_x ckn $ckn_x] {
    rect metal5 [expr {$cx - 0.4}] [expr {$cap_top - 0.2}] [expr {$cx + 0.4}] [expr {$cap_top + 0.8}]
    via via4 $cx [expr {$cap_top + 0.5}]
    rect metal4 [expr {$cx - 0.15}] [expr {$cap_top + 0.35}] [expr {$cx + 0.15}] [expr {[dict get $gate_y $net] + 0.15}]
    via via3 $cx [dict get $gate_y $net]
    land gate $net $cx
}

# bias capacitor: top plate up through TopVia1 to an island, bottom plate down to the ring
set cx [expr {([lindex $cd 0] + [lindex $cd 2]) / 2.0}]
set cy [expr {([lindex $cd 1] + [lindex $cd 3]) / 2.0}]
rect metal6 [expr {$cx - 1.0}] $cy [expr {$cx + 1.0}] [expr {$cap_top + 1.3}]
rect metal5 [expr {$cx - 0.4}] [expr {$cap_top + 0.3}] [expr {$cx + 1.0}] [expr {$cap_top + 1.0}]
via via5 $cx [expr {$cap_top + 0.66}] 0.31
set bias_x [expr {$cx + 0.75}]
via via4 $bias_x [expr {$cap_top + 0.65}]
rect metal4 [expr {$bias_x - 0.15}] [expr {$cap_top + 0.5}] [expr {$bias_x + 0.15}] [expr {[dict get $gate_y ibias] + 0.15}]
via via3 $bias_x [dict get $gate_y ibias]
land gate ibias $bias_x

set ground_x [expr {[lindex $cd 2] - 1.0}]
rect metal5 [expr {$ground_x - 0.4}] [expr {$cap_top - 0.2}] [expr {$ground_x + 0.4}] [expr {$cap_top + 0.8}]
set ground_y [expr {$cap_top + 0.5}]
stack $ground_x $ground_y {via1 via2 via3 via4}
rect metal1 [expr {$ground_x - 0.15}] [expr {$ground_y - 0.15}] [expr {$ground_x + 0.15}] [expr {$ring_bottom + 0.3}]

# clock bias resistors outside the row and the capacitors, clock end at the bottom
foreach name {xrb1 xrb2} {
    place $scratch -100 sg13g2::rppd $name w $bleed_w l $bleed_l bar 0 guard 0
    set scratch [expr {$scratch - 20}]
}
set rb [bbox xrb1]
set bleed_width [expr {[lindex $rb 2] - [lindex $rb 0]}]
set rb1 [put xrb1 [expr {min([lindex $cc1 0], $ring_left) - 1.0 - $bleed_width}] $cap_bottom]
set rb2 [put xrb2 [expr {max([lindex $cc2 2], $ring_right + $ring_width) + 1.0}] $cap_bottom]
foreach {b plate_x} [list $rb1 [lindex $cc1 0] $rb2 [lindex $cc2 2]] {
    set rx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set low_y [expr {[lindex $b 1] + 0.2}]
    set high_y [expr {[lindex $b 3] - 0.2}]
    via metal2 $rx $low_y 0.2
    stack $rx $low_y {via2 via3 via4}
    rect metal5 [expr {min($rx, $plate_x) - 0.2}] [expr {$low_y - 0.3}] [expr {max($rx, $plate_x) + 0.2}] [expr {$low_y + 0.3}]
    via metal2 $rx $high_y 0.2
    stack $rx $high_y {via2 via3}
    set iy [dict get $gate_y ibias]
    rect metal4 [expr {$rx - 0.15}] [expr {$iy - 0.15}] [expr {$rx + 0.15}] [expr {$high_y + 0.15}]
    via via3 $rx $iy
    land gate ibias $rx
}

# latch loads above the drain channel, each on a metal4 spine from its gate track
set load_bottom [expr {[dict get $top_y mp] + 0.6}]
set rail_y 0
foreach {name net device} {xrm2 mn xml1 xrm1 mp xml2 xrs2 outn xml3 xrs1 outp xml4} {
    set b [lindex [dict get $mos $device] 0]
    set sx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    place 0 0 sg13g2::rppd $name w $load_w l $load_l bar 0 guard 0
    set rb [bbox $name]
    set half [expr {([lindex $rb 2] - [lindex $rb 0]) / 2.0}]
    set r [put $name [expr {$sx - $half}] $load_bottom]
    set pad_y [expr {[lindex $r 1] + 0.2}]
    set rail_y [expr {[lindex $r 3] - 0.2}]
    stack $sx $pad_y {via2 via3}
    set gy [dict get $gate_y $net]
    rect metal4 [expr {$sx - 0.15}] [expr {$gy - 0.15}] [expr {$sx + 0.15}] [expr {$pad_y + 0.15}]
    via via3 $sx $gy
    via via3 $sx [dict get $top_y $net]
    land gate $net $sx
    land top $net $sx
    lappend rail_x $sx
}
set rail_left [expr {[lindex $rail_x 0] - 0.5}]
set rail_right [expr {[lindex $rail_x end] + 0.5}]
rect metal2 $rail_left [expr {$rail_y - 0.15}] $rail_right [expr {$rail_y + 0.15}]

# tracks, each differential pair drawn to the same length within the span of both
proc span {channel net} {
    global landings
    set xs [lsort -real [dict get $landings [list $channel $net]]]
    return [list [lindex $xs 0] [lindex $xs end]]
}
set ends [dict create]
dict for {key xs} $landings {
    dict set ends $key [span {*}$key]
}
foreach {channel first second} {top mn mp top outn outp gate outn outp gate mn mp gate ckp ckn} {
    lassign [dict get $ends [list $channel $first]] a1 a2
    lassign [dict get $ends [list $channel $second]] b1 b2
    set length [expr {max($a2 - $a1, $b2 - $b1)}]
    foreach net [list $first $second] {
        lassign [dict get $ends [list $channel $net]] x1 x2
        set x1 [expr {max(min($a1, $b1), $x2 - $length)}]
        set x2 [expr {$x1 + $length}]
        dict set ends [list $channel $net] [list $x1 $x2]
    }
}
dict for {key span} $ends {
    lassign $key channel net
    lassign $span x1 x2
    set y [dict get [set ${channel}_y] $net]
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - $track_half}] [expr {$x2 + 0.15}] [expr {$y + $track_half}]
}

# one flat cell, labelled on metal
select top cell
flatten -nolabels divide_by_2
load divide_by_2
select top cell
property MASKHINTS_EXTBLOCK {*}$extblock

proc pin {name layer x y {index 0}} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}
# labels sit between vias, on bare metal
lassign [span top mn] mn_left
lassign [span top mp] mp_left
lassign [span top outn] outn_left
lassign [span top outp] outp_left
set plate_label_y [expr {$cap_top + 0.5}]
foreach b [list $cc1 $cc2] {
    set px [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    rect metal6 [expr {$px - 1.0}] $cy [expr {$px + 1.0}] [expr {$plate_label_y + 0.5}]
}
pin inp metal6 [expr {([lindex $cc1 0] + [lindex $cc1 2]) / 2.0}] $plate_label_y 1
pin inn metal6 [expr {([lindex $cc2 0] + [lindex $cc2 2]) / 2.0}] $plate_label_y 2
pin ibias metal3 [expr {$bias_x - 0.375}] [dict get $gate_y ibias] 3
pin outp metal3 [expr {$outp_left + 0.255}] [dict get $top_y outp] 4
pin outn metal3 [expr {$outn_left + 0.255}] [dict get $top_y outn] 5
pin vdd metal2 [expr {([lindex $rail_x 0] + [lindex $rail_x 1]) / 2.0}] $rail_y 6
pin vss metal1 $row_middle [expr {$ring_bottom + 0.05}] 7
pin mp metal3 [expr {$mp_left + 0.255}] [dict get $top_y mp]
pin mn metal3 [expr {$mn_left + 0.255}] [dict get $top_y mn]

save divide_by_2
quit -noprompt
