# shared drawing procedures, all coordinates in um

proc start {cell} {
    cellname create $cell
    load $cell
    units internal
    snap internal
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via tile with its metals stretched along h or v, for the larger enclosure
# that a cut needs on two opposite sides; metal3 needs it all round a via2
proc via {layer x y {lower h} {upper h}} {
    lassign [dict get {via1 {0.32 metal1 metal2 0.06 0.06} via2 {0.4 metal2 metal3 0.05 0.03}} $layer] \
        size below above under over
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    foreach metal [list $below $above] extra [list $under $over] direction [list $lower $upper] {
        set dx [expr {$half + ($direction eq "h" || $metal eq "metal3" ? $extra : 0)}]
        set dy [expr {$half + ($direction eq "v" || $metal eq "metal3" ? $extra : 0)}]
        rect $metal [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

# device from the kit generator with its own origin placed at x y; one cell
# is made for each set of parameters and then reused
proc device {name gencell x y args} {
    global generated
    set key [list $gencell {*}$args]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::$gencell {*}$args]
    }
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $generated($key) child 0 0
    identify $name
    select clear
}

# tap strip and ring of the given diffusion and contact types, on metal1
proc strap {diffusion contact x1 y1 x2 y2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    rect $diffusion [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    rect $contact [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect locali [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect metal1 [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
}

proc ring {diffusion contact x1 y1 x2 y2} {
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        strap $diffusion $contact $ax $ay $bx $by
    }
}

proc pin {name layer x y index {use signal}} {
    box values [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make $index
    port $name class inout
    port $name use $use
}

# magic's own rules must pass before the stream is written
proc finish {cell} {
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {puts stderr "$why: [llength $boxes] at [lindex $boxes 0]"}
        puts stderr "$errors drc errors"
        exit 1
    }
    gds write $cell
    quit -noprompt
}
