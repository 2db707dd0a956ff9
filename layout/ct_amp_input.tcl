source [file join [file dirname [info script]] draw.tcl]
start ct_amp_input

# input pair, MINP (A) and MINM (B) as ABBA over BAAB in 10 um fingers,
# the tail on the shared strips
set pitch 2.29
set rows {0 {LOADP TAIL LOADM TAIL LOADP} {INP INM INM INP}
          14 {LOADM TAIL LOADP TAIL LOADM} {INM INP INP INM}}
set track {LOADP 3 TAIL 0 LOADM -3 INP 6.3 INM 7.1}
set column {INP -10 LOADP -11 TAIL -12 INM 10 LOADM 11}
set index 0
foreach {y strips gates} $rows {
    device pair$index sky130_fd_pr__nfet_01v8_lvt 0 $y w 10 l 2 nf 4 guard 0 topc 1 botc 1
    foreach net {LOADP TAIL LOADM INP INM} {
        set x [dict get $column $net]
        hwire metal2 [expr {$y + [dict get $track $net]}] [expr {min($x, -4.58)}] [expr {max($x, 4.58)}]
    }
    for {set strip 0} {$strip < 5} {incr strip} {
        set net [lindex $strips $strip]
        via via1 [expr {($strip - 2) * $pitch}] [expr {$y + [dict get $track $net]}] v h
    }
    for {set finger 0} {$finger < 4} {incr finger} {
        set x [expr {($finger - 1.5) * $pitch}]
        set top [expr {$y + [dict get $track [lindex $gates $finger]]}]
        vwire metal1 $x [expr {$y + 5.32}] $top
        via via1 $x $top v h
    }

    # dummies tied to the substrate ring
    foreach side {-1 1} {
        set x [expr {$side * 6.325}]
        device dummy$index$side sky130_fd_pr__nfet_01v8_lvt $x $y w 10 l 2 nf 1 guard 0 topc 1 botc 1
        rect metal1 [expr {$x - 1.26}] [expr {$y + 4.7}] [expr {$x + 1.26}] [expr {$y + 5.435}]
        hwire metal1 $y [expr {$side * 7.47}] [expr {$side * 9}]
    }
    incr index
}
ring psd psc -9 -6.5 9 22.5

# load mirror, MLP (A) and the diode MLM (B) as ABBA in 8 um fingers,
# every gate on LOADM
set y 31
set pitch 4.29
device load sky130_fd_pr__pfet_01v8_lvt 0 $y w 8 l 4 nf 4 guard 0 topc 1 botc 1
hwire metal1 [expr {$y + 4.32}] -8.415 8.415 0.23
set strips {LOADP VDD LOADM VDD LOADP}
set track {LOADM 2.5 VDD 0 LOADP -2.5}
hwire metal2 [expr {$y + 2.5}] 0 11
hwire metal2 $y -15.5 15.5
hwire metal2 [expr {$y - 2.5}] -11 8.58
for {set strip 0} {$strip < 5} {incr strip} {
    via via1 [expr {($strip - 2) * $pitch}] [expr {$y + [dict get $track [lindex $strips $strip]]}] v h
}
via via1 2.145 [expr {$y + 4.32}] h v
vwire metal2 2.145 [expr {$y + 2.5}] [expr {$y + 4.32}]
foreach side {-1 1} {
    set x [expr {$side * 11.325}]
    device loaddummy$side sky130_fd_pr__pfet_01v8_lvt $x $y w 8 l 4 nf 1 guard 0 topc 1 botc 1
    rect metal1 [expr {$x - 2.26}] [expr {$y + 3.7}] [expr {$x + 2.26}] [expr {$y + 4.435}]
    hwire metal1 $y [expr {$side * 13.47}] [expr {$side * 15.5}]
    via via1 [expr {$side * 15.5}] $y
}
ring nsd nsc -15.5 [expr {$y - 6}] 15.5 [expr {$y + 6}]
rect nwell -16.5 [expr {$y - 7}] 16.5 [expr {$y + 7}]

# columns joining the rows, with taps on the second pair row for LOADP and LOADM
foreach {net x y1 y2} {INP -10 6.3 20.3  LOADP -11 3 28.5  TAIL -12 0 14  INM 10 7.1 21.1  LOADM 11 -3 33.5} {
    vwire metal3 $x $y1 $y2 0.4
    foreach y [list $y1 $y2] {via via2 $x $y}
}
foreach {net y} {LOADP 17 LOADM 11} {via via2 [dict get $column $net] $y}

# ports
pin VDD metal1 0 37 1 power
pin VSS metal1 0 -6.5 2 ground
pin INP metal3 -10 13 3
pin INM metal3 10 13 4
pin TAIL metal3 -12 7 5
pin LOADP metal3 -11 24 6
pin LOADM metal3 11 24 7

finish ct_amp_input
