source [file join [file dirname [info script]] draw.tcl]
start ct_core

# resistor network, three rows of 53 slots
# a = R3a, b = R3b, 1 = R1, 2 = R2, 4 = R4, d = dummy. The bottom row is the top
# row turned end for end. The middle row is built from pairs of slots mirrored
# about its central R2 unit: R1, R2 and R4 take both slots of a pair, while R3a
# and R3b take one each, on the sides that bring their sums to zero.
set pitch 1.89
set slots 53
set middle 26
set rows {
    56 da2bba2abb2aab2baa2bba2abb2aab2baa2bba2abb2aab2baa2bd
    27 ddb41b2b41a2a41a2a4a1a2a4b2a4b2b1b4b2b14b2b14a2a14add
    -2 db2aab2baa2bba2abb2aab2baa2bba2abb2aab2baa2bba2abb2ad
}
set centre 27
set ring {-2 -16.5 [expr {($slots - 1) * $pitch + 2}] 70.5}
set ring [subst $ring]
set track {1 11.4 a 12.1 b 12.8 2 13.5 4 14.2}
set kinds {1 2 4 a b}

# centroids must meet on the centre unit
foreach kind $kinds {set sum($kind) {0 0}}
foreach {y units} $rows {
    if {[string length $units] != $slots} {error "row $y has [string length $units] slots"}
    for {set slot 0} {$slot < $slots} {incr slot} {
        set kind [string index $units $slot]
        if {$kind eq "d"} continue
        lassign $sum($kind) sx sy
        set sum($kind) [list [expr {$sx + $slot - $middle}] [expr {$sy + $y - $centre}]]
    }
}
foreach kind $kinds {
    if {$sum($kind) ne {0 0}} {error "string $kind is off centre by $sum($kind)"}
}

# dummies sit at the row ends, tied to the ring on both terminals
set east [expr {($slots - 1) * $pitch}]
foreach {y units} $rows {
    for {set slot 0} {$slot < $slots} {incr slot} {
        device r$y.$slot sky130_fd_pr__res_high_po_1p41 [expr {$slot * $pitch}] $y l 17.37 guard 0
    }
    set first [string first [string trim $units d] $units]
    set last [expr {$first + [string length [string trim $units d]] - 1}]
    foreach {from to edge} [list 0 [expr {$first - 1}] [lindex $ring 0] [expr {$last + 1}] [expr {$slots - 1}] [lindex $ring 2]] {
        foreach side {-1 1} {
            hwire metal1 [expr {$y + $side * 9.68}] [expr {$from * $pitch}] $edge 0.5
            hwire metal1 [expr {$y + $side * 9.68}] [expr {$to * $pitch}] $edge 0.5
        }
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
    a {56 27 -2} {-3 101.5 -6 vss}
    b {56 27 -2} {-4 102.5 -7 vss}
    2 {56 27 -2} {-5 103.5 -8 vss}
    1 {27} {-4 104.5}
    4 {27} {-9 105.5}
}
foreach {string walk junctions} $walks {
    set levels {}
    foreach y $walk entry [lrange $junctions 0 end-1] exit [lrange $junctions 1 end] {
        set units [dict get $rows $y]
        set places {}
        for {set slot 0} {$slot < $slots} {incr slot} {
            if {[string index $units $slot] eq $string} {lappend places $slot}
        }
        if {$entry > 0} {set places [lreverse $places]}

        set side 1
        set x [expr {[lindex $places 0] * $pitch}]
        set level [terminal $x $y $side $string]
        hwire metal2 $level $x $entry
        via via2 $entry $level
        lappend levels $level
        foreach slot [lrange $places 1 end] {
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
            via via2 $exit $level
            lappend levels $level
        }
    }
    set start($string) [lindex $levels 0]
    set end($string) [lindex $levels end]
    for {set change 1} {$change < [llength $walk]} {incr change} {
        set x [lindex $junctions $change]
        set from [lindex $levels [expr {2 * $change - 1}]]
        set to [lindex $levels [expr {2 * $change}]]
        vwire metal3 $x $from $to 0.4
    }
}

# pnp array of 5 by 7: Q1 in the centre, the eight Q2 round it, the two Q3
# either side of them, ringed by dummies. Base and collector rings are local
# interconnect only, so each cell gets contacts on both and a metal1 frame
# round its emitter. A dummy's frame is a solid plate that takes its emitter
# to VSS as well, except above and below each Q3 (f), where a plate would
# make Magic flag the inner corners of the next Q2 frame as wide-metal
# spacing. Those dummies keep the open frame and tie the emitter on metal2.
set px 107
set py 2
set step 6.44
set array [join {
    ddddddd
    df222fd
    d32123d
    df222fd
    ddddddd
} ""]
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 7} {incr column} {
        set x [expr {$px + $column * $step}]
        set y [expr {$py + $row * $step}]
        set kind [string index $array [expr {$row * 7 + $column}]]
        box values ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 q$kind.$row.$column
        foreach offset {0.3775 1.125} {
            foreach edge [list [expr {$x + $offset}] [expr {$x + 6.7 - $offset}]] {
                rect mcon [expr {$edge - 0.085}] [expr {$y + 1.4}] [expr {$edge + 0.085}] [expr {$y + 5.3}]
            }
        }
        if {$kind eq "d"} {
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
            if {$kind eq "f"} {
                hwire metal2 $cy [expr {$x + 0.8}] $cx 1.0
                via via1 [expr {$x + 0.8}] $cy
            }
        }
    }
}
proc centre {row column} {
    global px py step
    list [expr {$px + $column * $step + 3.35}] [expr {$py + $row * $step + 3.35}]
}
lassign [centre 1 2] inner low
lassign [centre 3 4] outer high
foreach {x1 y1 x2 y2} [list $inner $low $outer $low  $inner $high $outer $high  $inner $low $inner $high  $outer $low $outer $high] {
    rect metal2 [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
}
lassign [centre 2 3] qx qy
lassign [centre 2 1] leftx leftx_y
lassign [centre 2 5] rightx righty
foreach x [list $qx $rightx] {
    rect via2 [expr {$x - 0.4}] [expr {$qy - 0.4}] [expr {$x + 0.4}] [expr {$qy + 0.4}]
    rect metal3 [expr {$x - 0.5}] [expr {$qy - 0.5}] [expr {$x + 0.5}] [expr {$qy + 0.5}]
}
hwire metal1 [expr {$py + 3.35}] [lindex $ring 2] [expr {$px + 1}] 0.5

# VE from the end of R1 onto the Q2 ring, and VQ from the end of R4 to both
# Q3, the second one by way of a run under the array
set veline 104.5
set vqline 105.5
set under -14
set veheight [expr {$py + 2 * $step}]
vwire metal3 $veline $veheight $end(1) 0.4
via via2 $veline $veheight
hwire metal2 $veheight $veline $inner 0.5
hwire metal2 $qy $vqline $leftx 0.5
via via2 $vqline $qy
vwire metal3 $rightx $under $qy 0.4
via via2 $rightx $qy

# mirrors, fingers of M1 (A), M2 (B), M3 (C) and MQ (Q) interleaved in four
# rows, with a dummy at each end and in the centre slot of the outer rows. MQ
# is two fingers of 10.66 um in the centre of the block.
set rows {85 ABCdCBA 98 CBAQABC 111 ABCQCBA 124 CBAdABC}
set drain {A VA B VB C VOUT Q VQ}
set lanes {VDD 3 VA 1 VB -1 VOUT -3 VQ -4.3}
set width {A 10 B 10 C 9.935 Q 10.66}
set fingers {5 26 47 68 89 110 131 152 173}
set edge {-7 185}
set gatex 186

proc dummy {name x y {length 20}} {
    device $name sky130_fd_pr__pfet_01v8 $x $y w 10 l $length nf 1 guard 0 topc 1 botc 1
    set reach [expr {$length / 2.0 + 0.145}]
    rect metal1 [expr {$x - $reach - 0.115}] [expr {$y + 4.7}] [expr {$x + $reach + 0.115}] [expr {$y + 5.435}]
    foreach side {-1 1} {via via1 [expr {$x + $side * $reach}] [expr {$y + 3}] v h}
}

foreach {y order} $rows {
    foreach net {VA VB VOUT} {hwire metal2 [expr {$y + [dict get $lanes $net]}] -5.2 [expr {$gatex - 3}]}
    hwire metal2 [expr {$y + 3}] {*}$edge
    hwire metal2 [expr {$y + 5.32}] [lindex $fingers 1] $gatex
    foreach side $edge {via via1 $side [expr {$y + 3}]}
    foreach position {1 2 3 4 5 6 7} device [split $order ""] {
        set x [lindex $fingers $position]
        if {$device eq "d"} {
            dummy m$y.$position $x $y
            continue
        }
        set w [dict get $width $device]
        device m$y.$position sky130_fd_pr__pfet_01v8 $x $y w $w l 20 nf 1 guard 0 topc 1 botc 1
        # drains face the row centre
        set facing [expr {$position <= 4 ? 1 : -1}]
        via via1 [expr {$x + $facing * 10.145}] [expr {$y + [dict get $lanes [dict get $drain $device]]}] v h
        via via1 [expr {$x - $facing * 10.145}] [expr {$y + 3}] v h
        set top [expr {$y + $w / 2.0 + 0.32}]
        via via1 $x $top
        if {$top > $y + 5.4} {rect metal2 [expr {$x - 0.22}] [expr {$y + 5.32}] [expr {$x + 0.22}] $top}
    }
    foreach position {0 8} {dummy m$y.$position [lindex $fingers $position] $y}
}
foreach y {98 111} {
    hwire metal2 [expr {$y - 4.3}] [expr {[lindex $fingers 4] + 10.145}] $vqline
    via via2 $vqline [expr {$y - 4.3}]
}

# forcing amplifier loads and copies in 10/10 fingers: MC (C) and MD (D) on
# CGATE from their bottom contacts, the loads MFL (L) and MFO (O) on LOAD from
# their top ones. MBP and MSP, on PGATE, sit at the east end.
set ota 137
set ostep 11
set oorder {d C D L O D C d}
set odrain {C VC L LOAD D SINK O CGATE}
set olanes {VDD 3 VC 1.8 LOAD 0.6 CGATE -0.6 SINK -1.8}
set column {VC 143 LOAD 144 CGATE 145}
set unets {VQ 178 VA 179 VB 180 SINK 181 TAIL 183 BIAS 160 START 162.855}
hwire metal2 [expr {$ota + 3}] {*}$edge
foreach side $edge {via via1 $side [expr {$ota + 3}]}
set index 0
foreach device $oorder {
    set x [expr {$index * $ostep}]
    if {$device eq "d"} {
        dummy m$ota.$index $x $ota 10
        incr index
        continue
    }
    device m$ota.$index sky130_fd_pr__pfet_01v8 $x $ota w 10 l 10 nf 1 guard 0 topc 1 botc 1
    set facing [expr {$index <= 3 ? 1 : -1}]
    via via1 [expr {$x + $facing * 5.145}] [expr {$ota + [dict get $olanes [dict get $odrain $device]]}] v h
    via via1 [expr {$x - $facing * 5.145}] [expr {$ota + 3}] v h
    if {$device in {L O}} {
        via via1 $x [expr {$ota + 5.32}]
    } else {
        via via1 $x [expr {$ota - 5.32}]
    }
    set at($device.$index) $x
    incr index
}
hwire metal2 [expr {$ota + 5.32}] [expr {3 * $ostep}] [dict get $column LOAD]
hwire metal2 [expr {$ota - 5.32}] $ostep [dict get $column CGATE]
hwire metal2 [expr {$ota + 1.8}] -9 [dict get $column VC]
hwire metal2 [expr {$ota + 0.6}] [expr {3 * $ostep + 5.145}] [dict get $column LOAD]
hwire metal2 [expr {$ota - 0.6}] [expr {4 * $ostep - 5.145}] [dict get $column CGATE]
hwire metal2 [expr {$ota - 1.8}] [expr {2 * $ostep + 5.145}] [dict get $unets SINK]
foreach {net y} [list VC [expr {$ota + 1.8}] LOAD [expr {$ota + 0.6}] LOAD [expr {$ota + 5.32}] \
        CGATE [expr {$ota - 0.6}] CGATE [expr {$ota - 5.32}]] {
    via via2 [dict get $column $net] $y
}
via via2 -9 [expr {$ota + 1.8}]
via via2 [dict get $unets SINK] [expr {$ota - 1.8}]

# MBP, 5 um wide, reaches the VDD lane through its source strip and takes
# BIAS down a column of its own. MSP, 1 um wide, feeds the ring on metal2.
set x [lindex $fingers 7]
device mbp sky130_fd_pr__pfet_01v8 $x $ota w 5 l 20 nf 1 guard 0 topc 0 botc 1
vwire metal1 [expr {$x - 10.145}] [expr {$ota + 2.5}] [expr {$ota + 3.2}] 0.23
via via1 [expr {$x - 10.145}] [expr {$ota + 3}] v h
via via1 [expr {$x + 10.145}] [expr {$ota + 1.5}] v h
hwire metal2 [expr {$ota + 1.5}] [expr {$x + 10.145}] [dict get $unets BIAS]
via via2 [dict get $unets BIAS] [expr {$ota + 1.5}]
via via1 $x [expr {$ota - 2.64}]
hwire metal2 [expr {$ota - 2.64}] $x $gatex
via via2 $gatex [expr {$ota - 2.64}]

set x [lindex $fingers 8]
set startx [dict get $unets START]
device msp sky130_fd_pr__pfet_01v8 $x $ota w 1 l 20 nf 1 guard 0 topc 1 botc 0
via via1 [expr {$x + 10.145}] [expr {$ota - 0.18}] v h
hwire metal2 [expr {$ota - 0.18}] [expr {$x + 10.145}] [lindex $edge 1]
via via1 [lindex $edge 1] [expr {$ota - 0.18}] v h
via via1 $startx [expr {$ota - 0.18}] v h
vwire metal2 $startx [expr {$ota - 0.18}] [expr {$ota + 0.9}]
via via2 $startx [expr {$ota + 0.9}]
via via1 $x [expr {$ota + 0.64}]
hwire metal2 [expr {$ota + 0.64}] $x $gatex
via via2 $gatex [expr {$ota + 0.64}]

ring nsd nsc [lindex $edge 0] 78 [lindex $edge 1] 144
foreach y {91.5 104.5 117.5 130.5} {strap nsd nsc [lindex $edge 0] $y [lindex $edge 1] $y}
rect nwell -8 77 [expr {[lindex $edge 1] + 1}] 145

# copies, tail and start-up devices in one column: drains on metal2 to
# their lanes, gates from the top contact, sources to the ring on the west
set ux 166
set uy -11
set upitch 3.4
set units {
    d {} {} 2
    MNQ VQ SINK 2
    MNA VA SINK 2
    MNB VB SINK 2
    MFT TAIL SINK 2
    MN0 SINK SINK 2
    MN0 SINK SINK 2
    MFT TAIL SINK 2
    MNB VB SINK 2
    MNA VA SINK 2
    MNQ VQ SINK 2
    MBN BIAS BIAS 2
    MFB TAIL BIAS 2
    MFS TAIL START 0.55
}
set index 0
foreach {name dnet gnet w} $units {
    set y [expr {$uy + $index * $upitch}]
    device u$index sky130_fd_pr__nfet_01v8 $ux $y w $w l 20 nf 1 guard 0 topc 1 botc 1
    hwire metal1 $y [expr {$ux - 12}] [expr {$ux - 10.145}] 0.29
    if {$name eq "d"} {
        rect metal1 [expr {$ux - 10.26}] [expr {$y + $w / 2.0 - 0.3}] [expr {$ux + 10.26}] [expr {$y + $w / 2.0 + 0.435}]
    } else {
        via via1 [expr {$ux + 10.145}] $y v h
        hwire metal2 $y [expr {$ux + 10.145}] [dict get $unets $dnet]
        via via2 [dict get $unets $dnet] $y
        set gy [expr {$y + $w / 2.0 + 0.32}]
        via via1 $ux $gy
        hwire metal2 $gy $ux [dict get $unets $gnet]
        via via2 [dict get $unets $gnet] $gy
    }
    incr index
}

# MSN, short and wide, at the top of the column
set y [expr {$uy + ($index - 1) * $upitch + 3.6}]
device msn sky130_fd_pr__nfet_01v8 $ux $y w 2.5 l 0.25 nf 1 guard 0 topc 1 botc 1
rect metal1 [expr {$ux - 0.145}] [expr {$y - 1.8}] [expr {$ux + 0.145}] [expr {$y - 1.41}]
hwire metal1 $y [expr {$ux - 12}] [expr {$ux - 0.27}] 0.29
via via1 [expr {$ux + 0.27}] $y v h
hwire metal2 $y [expr {$ux + 0.27}] $startx
via via2 $startx $y
vwire metal1 $ux [expr {$y + 1.525}] [expr {$y + 2.0}] 0.23
via via1 $ux [expr {$y + 2.0}]
hwire metal2 [expr {$y + 2.0}] $ux [dict get $unets SINK]
via via2 [dict get $unets SINK] [expr {$y + 2.0}]
set utop [expr {$y + 3.2}]
set uring [list [expr {$ux - 12}] [expr {$uy - 3}] [expr {$ux + 12}] $utop]
ring psd psc {*}$uring
hwire metal1 [expr {$py + 3.35}] [expr {$px + 7 * $step}] [lindex $uring 0] 0.5

# forcing pair, MFC (A) and MFA (B) as ABBA over BAAB in 10 um fingers, the
# tail on the shared strips and dummies at the ends
set cx 142
set cy 47.5
set fpitch 10.29
set prows [list $cy {LOAD TAIL CGATE TAIL LOAD} {VC VA VA VC} \
               [expr {$cy + 14}] {CGATE TAIL LOAD TAIL CGATE} {VA VC VC VA}]
set ptrack {LOAD 3 TAIL 0 CGATE -3 VC 6.3 VA 7.1}
set pcolumn [list VA $qx VC [dict get $column VC] LOAD [dict get $column LOAD] \
                 CGATE [dict get $column CGATE] TAIL [dict get $unets TAIL]]
set index 0
foreach {y strips gates} $prows {
    device pair$index sky130_fd_pr__nfet_01v8 $cx $y w 10 l 10 nf 4 guard 0 topc 1 botc 1
    foreach net {LOAD TAIL CGATE VC VA} {
        set x [dict get $pcolumn $net]
        hwire metal2 [expr {$y + [dict get $ptrack $net]}] [expr {min($x, $cx - 2 * $fpitch)}] [expr {max($x, $cx + 2 * $fpitch)}]
        via via2 $x [expr {$y + [dict get $ptrack $net]}]
    }
    for {set strip 0} {$strip < 5} {incr strip} {
        set net [lindex $strips $strip]
        via via1 [expr {$cx + ($strip - 2) * $fpitch}] [expr {$y + [dict get $ptrack $net]}] v h
    }
    for {set finger 0} {$finger < 4} {incr finger} {
        set x [expr {$cx + ($finger - 1.5) * $fpitch}]
        set top [expr {$y + [dict get $ptrack [lindex $gates $finger]]}]
        vwire metal1 $x [expr {$y + 5.32}] $top
        via via1 $x $top v h
    }
    foreach side {-1 1} {
        set x [expr {$cx + $side * (2 * $fpitch + 5.745)}]
        device dummy$index$side sky130_fd_pr__nfet_01v8 $x $y w 10 l 10 nf 1 guard 0 topc 1 botc 1
        rect metal1 [expr {$x - 5.26}] [expr {$y + 4.7}] [expr {$x + 5.26}] [expr {$y + 5.435}]
        hwire metal1 $y [expr {$x + $side * 5.145}] [expr {$cx + $side * 33.5}]
    }
    incr index
}
set pring [list [expr {$cx - 33.5}] [expr {$cy - 6.5}] [expr {$cx + 33.5}] [expr {$cy + 22.5}]]
ring psd psc {*}$pring
vwire metal1 $ux [lindex $uring 3] [lindex $pring 1] 0.5

# verticals from the mirrors down to the strings, the array and the units
foreach {net x} {VA -3 VB -4 VOUT -5} string {a b 2} {
    set levels [list $start($string)]
    foreach {y order} $rows {lappend levels [expr {$y + [dict get $lanes $net]}]}
    if {$net eq "VB"} {lappend levels $start(1)}
    vwire metal3 $x [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels] 0.4
    foreach level $levels {via via2 $x $level}
}
vwire metal3 -9 $start(4) [expr {$ota + 1.8}] 0.4
via via2 -9 $start(4)
vwire metal3 $qx $qy [expr {[lindex $rows 0] + 1}] 0.4
via via2 $qx [expr {[lindex $rows 0] + 1}]
vwire metal3 $vqline $under [expr {[lindex $rows 4] - 4.3}] 0.4
hwire metal3 $under $vqline [dict get $unets VQ] 0.4
via via2 $vqline $end(4)
foreach {net top} [list VC [expr {$ota + 1.8}] LOAD [expr {$ota + 5.32}] CGATE [expr {$ota - 0.6}]] {
    vwire metal3 [dict get $column $net] [expr {$cy + [dict get $ptrack $net]}] $top 0.4
}
set tops [list VQ $uy VA [expr {[lindex $rows 0] + 1}] VB [expr {[lindex $rows 0] - 1}] \
    SINK [expr {$ota - 1.8}] TAIL [expr {$cy + 14}] BIAS [expr {$ota + 1.5}] START [expr {$ota + 0.9}]]
foreach {net x} $unets {
    set top [dict get $tops $net]
    set bottoms [list VQ $under BIAS [expr {$uy + 11 * $upitch}] START [expr {$uy + 13 * $upitch}]]
    set bottom [expr {[dict exists $bottoms $net] ? [dict get $bottoms $net] : $uy}]
    vwire metal3 $x $bottom [expr {max($top, $uy + 10 * $upitch + 1.32)}] 0.4
    if {$net in {VA VB}} {via via2 $x $top}
}
vwire metal3 $gatex [expr {[lindex $rows 0] + 5.32}] [expr {$ota + 0.64}] 0.4
foreach {y order} $rows {via via2 $gatex [expr {$y + 5.32}]}

pin VDD metal1 78 144 1 power
pin VSS metal1 43 [lindex $ring 1] 2 ground
pin PGATE metal3 $gatex 104 3
pin VA metal3 -3 72 4
pin VB metal3 -4 72 5
pin VOUT metal3 -5 72 6

finish ct_core
