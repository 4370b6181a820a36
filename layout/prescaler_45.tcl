# Divide-by-4/5 E-TSPC prescaler, drawn from the kit's MOS generator

set cell prescaler_45

# sizes as in the schematic: total width (um) and fingers
foreach name {P1A P1B P1C P1D P2A P2B P3A P3B} {
    set size($name) {4.0 2}
}
foreach name {N1A N1B N1C N1D N1E N1F N1G P1E P1F} {
    set size($name) {2.0 1}
}
foreach name {N2A N2B N2C N2D N2E P2C P2D N3A N3B N3C N3D N3E P3C P3D} {
    set size($name) {2.0 1}
}
set size(P4) {2.0 1}
set size(N4) {1.0 1}
set size(P5) {2.0 1}
set size(N5) {1.0 1}
set size(P6) {6.0 3}
set size(N6) {3.0 2}

# rows, left to right: device, then the nets of its contact stripes and its gate.
# The flops run left to right, with the q2 inverter between the second and third,
# so q2b stays short; q2 and q3 return to the first flop on long runs.
set nrow {
    N6 {vss out vss} q2c
    N5 {q2c vss} q2
    N1A {vss x1} q2
    N1B {x1 c1} q3
    N1C {c1 vss} mode
    N1E {vss d1} clk
    N1D {d1 y1} x1
    N1G {vss e1} clk
    N1F {e1 q1} y1
    N2A {vss x2} q1
    N2C {vss d2} clk
    N2B {d2 y2} x2
    N2E {vss e2} clk
    N2D {e2 q2b} y2
    N4 {q2 vss} q2b
    N3A {vss x3} q2b
    N3C {vss d3} clk
    N3B {d3 y3} x3
    N3E {vss e3} clk
    N3D {e3 q3} y3
}
set prow {
    P6 {vdd out vdd out} q2c
    P5 {q2c vdd} q2
    P1A {vdd a1 vdd} q2
    P1B {a1 b1 a1} q3
    P1C {a1 b1 a1} mode
    P1D {b1 x1 b1} clk
    P1E {vdd y1} clk
    P1F {vdd q1} y1
    P2A {vdd a2 vdd} q1
    P2B {a2 x2 a2} clk
    P2C {vdd y2} clk
    P2D {vdd q2b} y2
    P4 {q2 vdd} q2b
    P3A {vdd a3 vdd} q2b
    P3B {a3 x3 a3} clk
    P3C {vdd y3} clk
    P3D {vdd q3} y3
}

# Runs of each net, as levels 0.5 um apart in three bands: B from the foot of the
# NMOS stripes, M from the NMOS gate vias up to the PMOS gate vias at level 7, and
# T from 0.79 um up the PMOS stripes. A net's runs meet on metal4 over the named
# NMOS stripe. The levels were chosen by hand so that no two runs on a level
# overlap, and they hold while the rows keep their order and finger counts. The
# clock has level 0 to itself with level 1 left empty along it, and the long q2
# and q3 returns lie away from it and from each other, to keep the clock's load low.
array set level {
    clk,M 0  mode,M 4
    q1,B 0  q1,M 3  q1,T 1
    q2,B 1  q2,M 2  q2,T 2
    q2b,B 0  q2b,M 4  q2b,T 0
    q3,B 0  q3,M 6  q3,T 0
    x1,B 0  x1,M 3  x1,T 0
    y1,B 0  y1,M 4  y1,T -1
    x2,B 1  x2,M 5  x2,T 0
    y2,B 0  y2,M 3  y2,T 1
    x3,B 0  x3,M 3  x3,T 0
    y3,B 0  y3,M 2  y3,T 1
    q2c,B 0  q2c,M 0  q2c,T 1
    out,B 0  out,T 0
    a1,T 1  b1,T 2  a2,T 2  a3,T 2
}
set feeds {
    x1 N1A 1  y1 N1D 1  q1 N1F 1
    x2 N2A 1  y2 N2B 1  q2b N2D 1  q2 N4 0
    x3 N3A 1  y3 N3B 1  q3 N3D 1
    q2c N5 0  out N6 1
}
set mtop 7

# rows, runs and terminals
array set reference {n N1A p P1A}
source [file join [file dirname [info script]] rows.tcl]

set clkx [lindex [lsort -integer $reach(clk,M)] 0]
set modex [lindex [lsort -integer $reach(mode,M)] 0]
pin clk 1 metal3 [expr {$clkx + 60}] $height(clk,M)
pin mode 2 metal3 [expr {$modex + 60}] $height(mode,M)
pin out 3 metal4 $feed(out) [expr {($height(out,B) + $height(out,T)) / 2}]
pin vdd 4 metal1 $middle [expr {$railp + 40}]
pin vss 5 metal1 $middle [expr {$rail / 2}]

save $cell
quit -noprompt
