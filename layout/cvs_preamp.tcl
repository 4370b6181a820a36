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

# rows, runs and terminals
array set reference {n MN1 p MP1}
# MP3 over MN3, so its xp riser lands on the gate bar of MN3
array set over {MP3 MN3}
source [file join [file dirname [info script]] rows.tcl]

foreach {name index} {inp 1 inn 2} {
    pin $name $index metal3 [expr {[lindex $reach($name,M) 0] - 50}] $height($name,M)
}
pin out 3 metal4 $feed(out) [expr {($height(out,B) + $height(out,T)) / 2}]
pin vdd 4 metal1 $middle [expr {$railp + 40}]
pin vss 5 metal1 $middle [expr {$rail / 2}]

save $cell
quit -noprompt
