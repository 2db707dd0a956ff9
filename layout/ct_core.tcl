source [file join [file dirname [info script]] draw.tcl]
start ct_core

# resistor network, three rows of 45 units between end dummies
# a = R3a, b = R3b, 1 = R1, 2 = R2, d = dummy. The bottom row is the top row
# turned end for end, and the middle row is mirrored about its central R1 unit
# with R3a and R3b swapped in the three units either side of it.
set pitch 1.89
set rows {
    56 dba2abb2aba2abb2aba2abba2ba2abba2ba2abba2ba2abd
    28 db2aba21ab2ba2ba1ba2abb1aab2ab1ab2ab2ba12aba2bd
    0  dba2ab2abba2ab2abba2ab2abba2aba2bba2aba2bba2abd
}
set ring {-2 -14.5 88.94 70.5}
set track {1 11.4 a 12.1 b 12.8 2 13.5}

# centroids must meet on the centre unit
foreach kind {1 2 a b} {set sum($kind) {0 0}}
foreach {y units} $rows {
    for {set slot 0} {$slot < 47} {incr slot} {
        set kind [string index $units $slot]
        if {$kind eq "d"} continue
        lassign $sum($kind) sx sy
        set sum($kind) [list [expr {$sx + $slot - 23}] [expr {$sy + $y - 28}]]
    }
}
foreach kind {1 2 a b} {
    if {$sum($kind) ne {0 0}} {error "string $kind is off centre by $sum($kind)"}
}

foreach {y units} $rows {
    for {set slot 0} {$slot < 47} {incr slot} {
        device r$y.$slot sky130_fd_pr__res_high_po_1p41 [expr {$slot * $pitch}] $y l 17.37 guard 0
    }
    foreach {slot edge} {0 -2 46 88.94} {
        foreach side {-1 1} {hwire metal1 [expr {$y + $side * 9.68}] [expr {$slot * $pitch}] $edge 0.5}
    }
}
ring psd psc {*}$ring

# Each string enters a row on its north side and zigzags through its units.
# It has its own track in every channel, so no two spans cross.
proc terminal {x y side string} {
    global track
    set level [expr {$y + $side * [dict get $track $string]}]
    vwire metal1 $x [expr {$y + $side * 10}] $level
    via via1 $x $level v h
    return $level
}

# rows walked, and the x of the start, of each change of row and of the end
set walks {
    a {56 28 0} {-3 90 -6 vss}
    b {56 28 0} {-4 91 -7 vss}
    2 {56 28 0} {-5 92 -8 vss}
    1 {28} {-4 104.79}
}
foreach {string walk junctions} $walks {
    set levels {}
    foreach y $walk entry [lrange $junctions 0 end-1] exit [lrange $junctions 1 end] {
        set units [dict get $rows $y]
        set slots {}
        for {set slot 0} {$slot < 47} {incr slot} {
            if {[string index $units $slot] eq $string} {lappend slots $slot}
        }
        if {$entry > 0} {set slots [lreverse $slots]}

        set side 1
        set x [expr {[lindex $slots 0] * $pitch}]
        set level [terminal $x $y $side $string]
        hwire metal2 $level $x $entry
        via via2 $entry $level
        lappend levels $level
        foreach slot [lrange $slots 1 end] {
            set side [expr {-$side}]
            set next [expr {$slot * $pitch}]
            set level [terminal $x $y $side $string]
            terminal $next $y $side $string
            hwire metal2 $level $x $next
            set x $next
        }

        set side [expr {-$side}]
        if {$exit eq "vss"} {
            vwire metal1 $x [expr {$y + $side * 10}] [lindex $ring 1]
        } else {
            set level [terminal $x $y $side $string]
            hwire metal2 $level $x $exit
            lappend levels $level
        }
    }
    set start($string) [lindex $levels 0]
    for {set change 1} {$change < [llength $walk]} {incr change} {
        set x [lindex $junctions $change]
        set from [lindex $levels [expr {2 * $change - 1}]]
        set to [lindex $levels [expr {2 * $change}]]
        vwire metal3 $x $from $to 0.4
        via via2 $x $from
        via via2 $x $to
    }
}

# pnp array, Q1 in the centre, the eight Q2 round it, ringed by dummies.
# Base and collector rings are local interconnect only, so each cell gets
# contacts on both and a metal1 frame round its emitter. A dummy's frame is
# a solid plate that takes its emitter to VSS as well.
set px 95
set py 2
set step 6.44
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {$px + $column * $step}]
        set y [expr {$py + $row * $step}]
        set reach [expr {max(abs($row - 2), abs($column - 2))}]
        set name [lindex {q1 q2 qd} $reach]$row$column
        box values ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name
        foreach offset {0.3775 1.125} {
            foreach edge [list [expr {$x + $offset}] [expr {$x + 6.7 - $offset}]] {
                rect mcon [expr {$edge - 0.085}] [expr {$y + 1.4}] [expr {$edge + 0.085}] [expr {$y + 5.3}]
            }
        }
        if {$reach == 2} {
            rect metal1 [expr {$x + 0.13}] [expr {$y + 0.13}] [expr {$x + 6.57}] [expr {$y + 6.57}]
        } else {
            rect metal1 [expr {$x + 0.13}] [expr {$y + 0.13}] [expr {$x + 6.57}] [expr {$y + 1.5}]
            rect metal1 [expr {$x + 0.13}] [expr {$y + 5.2}] [expr {$x + 6.57}] [expr {$y + 6.57}]
            rect metal1 [expr {$x + 0.13}] [expr {$y + 0.13}] [expr {$x + 1.5}] [expr {$y + 6.57}]
            rect metal1 [expr {$x + 5.2}] [expr {$y + 0.13}] [expr {$x + 6.57}] [expr {$y + 6.57}]
            set cx [expr {$x + 3.35}]
            set cy [expr {$y + 3.35}]
            rect via1 [expr {$cx - 0.4}] [expr {$cy - 0.4}] [expr {$cx + 0.4}] [expr {$cy + 0.4}]
            rect metal2 [expr {$cx - 0.5}] [expr {$cy - 0.5}] [expr {$cx + 0.5}] [expr {$cy + 0.5}]
        }
    }
}
set inner [expr {$px + $step + 3.35}]
set outer [expr {$px + 3 * $step + 3.35}]
set low [expr {$py + $step + 3.35}]
set high [expr {$py + 3 * $step + 3.35}]
foreach {x1 y1 x2 y2} [list $inner $low $outer $low  $inner $high $outer $high  $inner $low $inner $high  $outer $low $outer $high] {
    rect metal2 [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
}
set qx [expr {$px + 2 * $step + 3.35}]
set qy [expr {$py + 2 * $step + 3.35}]
rect via2 [expr {$qx - 0.4}] [expr {$qy - 0.4}] [expr {$qx + 0.4}] [expr {$qy + 0.4}]
rect metal3 [expr {$qx - 0.5}] [expr {$qy - 0.5}] [expr {$qx + 0.5}] [expr {$qy + 0.5}]
hwire metal1 [expr {$py + 3.35}] [lindex $ring 2] [expr {$px + 1}] 0.5

# mirrors, fingers of M1 (A), M2 (B) and M3 (C) interleaved in four rows with
# a dummy at each end. The two M3 fingers of a row are 9.92 and 9.93 um wide
# to stay on the 5 nm grid and still add up to 79.4 um.
set rows {81 ABCCBA 94 CBAABC 107 ABCCBA 120 CBAABC}
set drain {A VA B VB C VOUT}
set lanes {VDD 3 VA 1 VB -1 VOUT -3}
set fingers {5 26 47 68 89 110 131 152}
foreach {y order} $rows {
    set narrow 9.92
    foreach net {VA VB VOUT} {hwire metal2 [expr {$y + [dict get $lanes $net]}] -5.2 162.3}
    hwire metal2 [expr {$y + 3}] -7 163.5
    hwire metal2 [expr {$y + 5.32}] [lindex $fingers 1] 166
    foreach side {-7 163.5} {via via1 $side [expr {$y + 3}]}
    foreach position {1 2 3 4 5 6} device [split $order ""] {
        set x [lindex $fingers $position]
        set width 10
        if {$device eq "C"} {
            set width $narrow
            set narrow 9.93
        }
        device m$y.$position sky130_fd_pr__pfet_01v8 $x $y w $width l 20 nf 1 guard 0 topc 1 botc 1
        # drains face the row centre
        set facing [expr {$position <= 3 ? 1 : -1}]
        via via1 [expr {$x + $facing * 10.145}] [expr {$y + [dict get $lanes [dict get $drain $device]]}] v h
        via via1 [expr {$x - $facing * 10.145}] [expr {$y + 3}] v h
        via via1 $x [expr {$y + $width / 2.0 + 0.32}]
    }
    foreach position {0 7} {
        set x [lindex $fingers $position]
        device m$y.$position sky130_fd_pr__pfet_01v8 $x $y w 10 l 20 nf 1 guard 0 topc 1 botc 1
        rect metal1 [expr {$x - 10.26}] [expr {$y + 4.7}] [expr {$x + 10.26}] [expr {$y + 5.435}]
        foreach side {-1 1} {via via1 [expr {$x + $side * 10.145}] [expr {$y + 3}] v h}
    }
}
ring nsd nsc -7 74 163.5 127
foreach y {87.5 100.5 113.5} {strap nsd nsc -7 $y 163.5 $y}
rect nwell -8 73 164.5 128

# verticals from the mirrors down to the strings and to Q1
foreach {net x} {VA -3 VB -4 VOUT -5} string {a b 2} {
    set levels [list $start($string)]
    foreach {y order} $rows {lappend levels [expr {$y + [dict get $lanes $net]}]}
    if {$net eq "VB"} {lappend levels $start(1)}
    vwire metal3 $x [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels] 0.4
    foreach level $levels {via via2 $x $level}
}
vwire metal3 $qx $qy 82 0.4
via via2 $qx 82
vwire metal3 166 86.32 125.32 0.4
foreach {y order} $rows {via via2 166 [expr {$y + 5.32}]}

pin VDD metal1 78 127 1 power
pin VSS metal1 43 -14.5 2 ground
pin PGATE metal3 166 100 3
pin VA metal3 -3 72 4
pin VB metal3 -4 72 5
pin VOUT metal3 -5 72 6

finish ct_core
