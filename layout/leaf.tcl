# Geometry helpers shared by the leaves' Magic scripts (layout/CELL.tcl source this file from
# the project's root). Coordinates in um, rounded to the 5 nm grid. A script that draws a block
# twice, first dry to learn its extent, sets ::dry 1 for that pass: nothing is painted or
# placed then. Scripts that register their wires with nets define their own rect and sq (and
# hwire, vwire) after sourcing this file.
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc dry {} { return [expr {[info exists ::dry] && $::dry}] }
proc rect {layer x1 y1 x2 y2} {
    if {[dry]} return
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}
proc sq {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc hwire {layer y x1 x2 w} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vwire {layer x y1 y2 w} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Place a generated device with its cell origin at (cx, cy). The generators put the cell's
# FIXED_BBOX lower left at the box; fb is the box {x1 y1 x2 y2} about the origin that the caller
# derived from the device's parameters, checked here against the box the generator reports (a
# fixed cell such as the PNP has none: its origin is its lower left, fb = {0 0 0 0}).
proc place {gen inst params cx cy fb} {
    if {[dry]} return
    lassign $fb x1 y1
    box values [g [expr {$cx + $x1}]] [g [expr {$cy + $y1}]] \
               [g [expr {$cx + $x1}]] [g [expr {$cy + $y1}]]
    magic::gencell sky130::$gen $inst {*}$params
    if {[instance list exists $inst] eq ""} { error "$inst: the generator placed nothing" }
    set got [cellname property [instance list celldef $inst] FIXED_BBOX]
    if {$got eq ""} return
    foreach v $got w $fb {
        if {abs($v - $w) > 0.003} { error "$inst: generator box $got differs from the derived $fb um" }
    }
}

# The top cell's width and height (um), from its bounding box.
proc leaf_size {} {
    select top cell
    set bb [box values]
    select clear
    return [list [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
}
# Write the leaf's GDS to build/layout/CELL.gds and leave Magic.
proc write_leaf {cell} {
    file mkdir build/layout
    gds write build/layout/$cell.gds
    quit -noprompt
}
