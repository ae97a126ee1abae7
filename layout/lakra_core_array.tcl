# lakra_core_array: the reference core's matched devices (spice/lakra_core_array.spice), drawn
# from the kit's device generators with explicit coordinates; no router.
#
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/lakra_core_array.tcl
# Writes build/layout/lakra_core_array.gds.
#
# Floorplan, left to right, every block's lowest guard ring on y = 0:
#   RC array | R3 array | R1 array | MOS column | PNP 3x3
# Below y = 0 a channel of metal4 buses, one per net, runs the whole width; each block drops
# its terminals to its bus on a metal3 line (via3 at the bus). Port labels sit on the buses'
# left ends. Layers: li and metal1 inside the devices, metal2 for the resistor arrays' series
# jumpers and the PNP emitters, metal3 for vertical lines, metal4 for the buses.
#
#   PNP: the kit's pnp_05v5_W3p40L3p40 as one 3x3 array at its own pitch; Q1 in the centre
#        (A), the 8 units around it are Q2 (emitters joined on a metal2 ring, E2). Bases (the
#        nbase rings) tied by one metal1 line per column (VBB); collectors are the substrate.
#   Resistors: res_high_po segments of one generator array per resistor group, a dummy at
#        each end (both pads on the guard ring, so on VSS; LVS drops shorted dummies).
#        R3A and R3B interleave A B A B, RCA and RCB likewise; R1 has its own array. Each chain
#        enters its first segment at the bottom and zigzags: jumpers alternate top and bottom
#        on metal2, one track per chain, so two interleaved chains never cross. A chain of an
#        even count ends at the bottom; one of an odd count ends at the top and leaves over
#        the upper ring on metal2 for a metal3 line right of the array.
#   MOS: nfet_01v8 units stacked in one column, guard rings shared; sequence from the middle
#        out: M4 at the centre, M8 M7 M8 M7 ... mirrored on both sides (M7 and M8 share M4's
#        centroid), MVBP at the outer ends, a dummy (gate, source, drain on VSS) at each end.
#        Sources on the left (tied to the ring in li), drains on the right to one metal3 line
#        per drain net, gates on the top poly strap to one metal3 line per gate net.
#
# The values below are today's spice/lakra_core_array.spice. Change them here (or, for a trial,
# through the environment variable LAKRA_CORE, a Tcl dict merged over them); the script
# checks the chains, tracks and spacings it derives and stops with an error if they clash.
set core [dict create \
    R3 {segs 4 l 54.0 w 0.69} \
    R1 {segs 3 l 50.0 w 0.69} \
    RC {segs 24 l 88.0 w 0.35} \
    res_dummies 1 \
    mos {w 3.2 l 20} \
    units {M4 1 MVBP 1 M7 4 M8 4} \
    mos_dummies 1 \
]
if {[info exists ::env(LAKRA_CORE)]} {
    set core [dict merge $core $::env(LAKRA_CORE)]
}

# ---------------------------------------------------------------- geometry helpers (um)
# All coordinates are rounded to the 5 nm grid.
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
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
# Contacts: metals first, the cut last (painting a metal over a cut would erase it).
# Sizes: mcon 0.17, via1 0.26, via2 0.28, via3 0.32 at least, with their metal surrounds.
proc mcon_at {x y} { sq metal1 $x $y 0.35; sq mcon $x $y 0.17 }
proc via12 {x y} { sq metal1 $x $y 0.40; sq metal2 $x $y 0.40; sq via1 $x $y 0.28 }
proc via123 {x y} {
    sq metal1 $x $y 0.40; sq metal2 $x $y 0.40; sq metal3 $x $y 0.50
    sq via1 $x $y 0.28; sq via2 $x $y 0.28
}
proc via23 {x y} { sq metal2 $x $y 0.40; sq metal3 $x $y 0.50; sq via2 $x $y 0.28 }
proc via34 {x y} { sq metal3 $x $y 0.50; sq metal4 $x $y 0.50; sq via3 $x $y 0.32 }

# Drops: a metal3 line from (x, y) down to the net's bus. Registered here, drawn at the end.
set drops {}
proc drop {net x y} { global drops; lappend drops [list $net [g $x] [g $y]] }

# Place a generated device with its cell origin at (cx, cy). The generators put the cell's
# FIXED_BBOX lower left at the box; (hx, hy) is the half size that the caller derived from
# the device's parameters, checked here against the box the generator reports (a fixed cell
# such as the PNP has none: its origin is its lower left, hx = hy = 0).
proc place {gen inst params cx cy hx hy} {
    box values [g [expr {$cx - $hx}]] [g [expr {$cy - $hy}]] \
               [g [expr {$cx - $hx}]] [g [expr {$cy - $hy}]]
    magic::gencell sky130::$gen $inst {*}$params
    if {[instance list exists $inst] eq ""} { error "$inst: the generator placed nothing" }
    set fb [cellname property [instance list celldef $inst] FIXED_BBOX]
    if {$fb ne ""} {
        # (in microns: the script works in 'units microns')
        set want [list [expr {-$hx}] [expr {-$hy}] $hx $hy]
        foreach v $fb w $want {
            if {abs($v - $w) > 0.003} {
                error "$inst: generator box $fb differs from the derived +-$hx, +-$hy um"
            }
        }
    }
}

# ---------------------------------------------------------------- top cell
drc off
units microns
load lakra_core_array
set gap 3.0 ;# between blocks: guard ring to guard ring
set x 0.0   ;# left edge of the next block

# ---------------------------------------------------------------- resistor arrays
# One generator array of nx segments; chains is a list of {start end nsegs}, interleaved
# round robin (two at most). Returns the block's right edge.
proc res_array {inst w l chains ndum xleft} {
    set nch [llength $chains]
    if {$nch < 1 || $nch > 2} { error "$inst: one or two chains per array" }
    set nseg [lindex $chains 0 2]
    foreach c $chains {
        if {[lindex $c 2] != $nseg} { error "$inst: interleaved chains need equal segment counts" }
        if {$nseg < 1} { error "$inst: a chain needs a segment" }
    }
    set nx [expr {$nch * $nseg + 2 * $ndum}]
    set wtag [string map {. p} [format %.2f $w]]
    set gen sky130_fd_pr__res_high_po_$wtag
    if {[info procs ::sky130::${gen}_defaults] eq ""} {
        error "$inst: no res_high_po generator of width $w (0.35, 0.69, 1.41, 2.85, 5.73 um)"
    }
    set p [sky130::${gen}_defaults]
    dict set p l $l
    dict set p nx $nx
    # The generator's geometry: segments at pitch w + 0.48 about the cell's centre; a body
    # of l - 0.16 between the end contacts (xpc, 2.16 long, metal1 pad over each); the guard
    # ring (li, 0.17 wide) 0.48 beyond the outer segments and the end contacts, its centre
    # line on the FIXED_BBOX. Checked below against the box the generator reports.
    set pitch [expr {$w + 0.48}]
    set hb [expr {($l - 0.16) / 2.0}]
    set xpc 2.16
    set hw [expr {($nx - 1) * $pitch / 2.0 + $w / 2.0 + 0.48 + 0.085}]
    set hh [expr {$hb + $xpc + 0.48 + 0.085}]
    set cx [expr {$xleft + $hw}]
    set cy $hh
    place $gen $inst $p $cx $cy $hw $hh
    set ring_l [expr {$cx - $hw}]
    set ring_r [expr {$cx + $hw}]
    set ring_b [expr {$cy - $hh}]
    # pad centres and jumper tracks (measured from the body's end outwards)
    set ytop [expr {$cy + $hb + $xpc / 2.0}]
    set ybot [expr {$cy - $hb - $xpc / 2.0}]
    set track {0.5 1.6}
    # segment order: dummies, chains round robin, dummies
    set order {}
    for {set i 0} {$i < $ndum} {incr i} { lappend order D }
    for {set s 0} {$s < $nseg} {incr s} {
        for {set c 0} {$c < $nch} {incr c} { lappend order $c }
    }
    for {set i 0} {$i < $ndum} {incr i} { lappend order D }
    set segx {}
    for {set k 0} {$k < $nx} {incr k} {
        lappend segx [expr {$cx + ($k - ($nx - 1) / 2.0) * $pitch}]
    }
    # dummies: both pads to the ring's nearer side in li
    for {set k 0} {$k < $nx} {incr k} {
        if {[lindex $order $k] ne "D"} continue
        set sx [lindex $segx $k]
        set rx [expr {$k < $nx / 2 ? $ring_l : $ring_r}]
        foreach yp [list $ytop $ybot] { hwire locali $yp $rx $sx 0.30 }
    }
    # chains
    set topends {}
    for {set c 0} {$c < $nch} {incr c} {
        lassign [lindex $chains $c] start end
        set pos {}
        for {set k 0} {$k < $nx} {incr k} { if {[lindex $order $k] eq $c} { lappend pos $k } }
        set x0 [lindex $segx [lindex $pos 0]]
        via123 $x0 $ybot
        drop $start $x0 $ybot
        for {set i 0} {$i < $nseg - 1} {incr i} {
            set xa [lindex $segx [lindex $pos $i]]
            set xb [lindex $segx [lindex $pos [expr {$i + 1}]]]
            if {$i % 2 == 0} {
                set yt [expr {$cy + $hb + [lindex $track $c]}]
            } else {
                set yt [expr {$cy - $hb - [lindex $track $c]}]
            }
            via12 $xa $yt
            via12 $xb $yt
            hwire metal2 $yt $xa $xb 0.30
        }
        set xe [lindex $segx [lindex $pos end]]
        if {$nseg % 2 == 0} {
            via123 $xe $ybot
            drop $end $xe $ybot
        } else {
            # ends at the top: out over the upper ring on metal2, down the right side
            lappend topends [list $end $xe]
        }
    }
    # Top ends, left to right: the leftmost rises highest, so no metal2 crosses another;
    # each then drops on its own metal3 line right of the ring.
    set ring_t [expr {$cy + $hh}]
    set nt [llength $topends]
    set xout $ring_r
    for {set t 0} {$t < $nt} {incr t} {
        lassign [lindex $topends $t] net xe
        set yt [expr {$ring_t + 1.0 + ($nt - 1 - $t) * 0.8}]
        set xt [expr {$ring_r + 1.0 + $t * 1.0}]
        via12 $xe $ytop
        vwire metal2 $xe $ytop $yt 0.30
        hwire metal2 $yt $xe $xt 0.30
        via23 $xt $yt
        drop $net $xt $yt
        set xout [expr {$xt + 0.25}]
    }
    # ring to VSS: mcon on the lower left corner, metal1 down to a via stack
    mcon_at $ring_l $ring_b
    vwire metal1 $ring_l $ring_b [expr {$ring_b - 1.2}] 0.35
    via123 $ring_l [expr {$ring_b - 1.2}]
    drop VSS $ring_l [expr {$ring_b - 1.2}]
    return $xout
}

set r [dict get $core RC]
set x [res_array XRC [dict get $r w] [dict get $r l] \
    [list [list A VBB [dict get $r segs]] [list B VBB [dict get $r segs]]] \
    [dict get $core res_dummies] $x]
set x [expr {$x + $gap}]
set r [dict get $core R3]
set x [res_array XR3 [dict get $r w] [dict get $r l] \
    [list [list VREF A [dict get $r segs]] [list T2 B [dict get $r segs]]] \
    [dict get $core res_dummies] $x]
set x [expr {$x + $gap}]
set r [dict get $core R1]
set x [res_array XR1 [dict get $r w] [dict get $r l] \
    [list [list B E2 [dict get $r segs]]] \
    [dict get $core res_dummies] $x]
set x [expr {$x + $gap}]

# ---------------------------------------------------------------- MOS column
# Sequence, bottom to top. From the middle out: the M4 units, then M8 and M7 alternating
# (M8 next to M4) mirrored on both sides, an odd unit of M7 (M8) next to the centre on the
# lower (upper) side, the MVBP units outermost, then the dummies.
proc mos_sequence {units ndum} {
    set n4 [dict get $units M4]; set nb [dict get $units MVBP]
    set n7 [dict get $units M7]; set n8 [dict get $units M8]
    set half {}
    set a [expr {$n7 / 2}]; set b [expr {$n8 / 2}]
    while {$a > 0 || $b > 0} {
        if {$b > 0} { lappend half M8; incr b -1 }
        if {$a > 0} { lappend half M7; incr a -1 }
    }
    set lower [lreverse $half]
    set upper $half
    if {$n7 % 2} { lappend lower M7 }
    if {$n8 % 2} { set upper [linsert $upper 0 M8] }
    for {set i 0} {$i < $nb} {incr i} {
        if {$i % 2 == 0} { set lower [linsert $lower 0 MVBP] } else { lappend upper MVBP }
    }
    set seq {}
    for {set i 0} {$i < $ndum} {incr i} { lappend seq D }
    set seq [concat $seq $lower [lrepeat $n4 M4] $upper]
    for {set i 0} {$i < $ndum} {incr i} { lappend seq D }
    return $seq
}
# each unit's gate, drain (source on VSS), from the schematic
set mosnet {M4 {VREF IZ} MVBP {VREF VBP} M7 {A VHOLD} M8 {B D8}}
set seq [mos_sequence [dict get $core units] [dict get $core mos_dummies]]
set mw [dict get $core mos w]
set ml [dict get $core mos l]
set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w $mw
dict set p l $ml
dict set p nf 1
# the generator's ring (li, 0.17) has its centre line on the FIXED_BBOX: L/2 + 0.715 to
# the side, W/2 + 0.785 above and below; source/drain metal1 strips at +-(L/2 + 0.145);
# the gate's poly straps (li and metal1, 0.23 high) centred W/2 + 0.275 above and below.
set mhx [expr {$ml / 2.0 + 0.715}]
set mhy [expr {$mw / 2.0 + 0.785}]
set sdx [expr {$ml / 2.0 + 0.145}]
set gy  [expr {$mw / 2.0 + 0.275}]
set mx  [expr {$x + $mhx}]
set pitch [expr {2 * $mhy}]
# metal3 lines: gate nets over the channel area, drain nets right of the ring
set gtrack [dict create]
set k 0
foreach n {A B VREF} { dict set gtrack $n [expr {$mx - $ml / 2.0 + 3.0 + 1.5 * $k}]; incr k }
set dtrack [dict create]
set k 0
foreach n {VHOLD D8 IZ VBP} { dict set dtrack $n [expr {$mx + $mhx + 1.3 + 1.0 * $k}]; incr k }
set i 0
foreach d $seq {
    set cy [expr {$mhy + $i * $pitch}]
    place sky130_fd_pr__nfet_01v8 XM${i}_$d $p $mx $cy $mhx $mhy
    # source to the ring on the left (li)
    hwire locali $cy [expr {$mx - $mhx - 0.085}] [expr {$mx - $sdx + 0.085}] 0.60
    if {$d eq "D"} {
        # dummy: drain to the right ring and gate to the upper ring, in li
        hwire locali $cy [expr {$mx + $sdx - 0.085}] [expr {$mx + $mhx + 0.085}] 0.60
        vwire locali $mx [expr {$cy + $gy}] [expr {$cy + $mhy}] 1.00
    } else {
        lassign [dict get $mosnet $d] gnet dnet
        set gx [dict get $gtrack $gnet]
        via123 $gx [expr {$cy + $gy}]
        drop $gnet $gx [expr {$cy + $gy}]
        set dx [dict get $dtrack $dnet]
        hwire metal1 $cy [expr {$mx + $sdx - 0.115}] [expr {$dx + 0.2}] 0.40
        via123 $dx $cy
        drop $dnet $dx $cy
    }
    incr i
}
# the shared rings to VSS: mcon on the lowest ring, metal1 down to a via stack
set vx [expr {$mx - $ml / 2.0 + 1.0}]
mcon_at $vx 0.0
vwire metal1 $vx 0.0 -1.2 0.35
via123 $vx -1.2
drop VSS $vx -1.2
set x [expr {[dict get $dtrack VBP] + 0.25 + $gap}]

# ---------------------------------------------------------------- PNP 3x3
# The kit's cell is 6.70 um square at a 6.44 um pitch (rings shared). In a cell: collector
# ring (li) 0.13..0.635 from the edge, base ring (nbase tap, li) 0.945..1.305, emitter
# (metal1) 1.825..4.875, so its centre at 3.35.
set p [sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults]
dict set p nx 3
dict set p ny 3
set qp [dict get $p xstep]
set px $x
place sky130_fd_pr__pnp_05v5_W3p40L3p40 XQ $p $px 0.0 0.0 0.0
proc emit {i j} {
    global px qp
    return [list [expr {$px + $i * $qp + 3.35}] [expr {$j * $qp + 3.35}]]
}
# E2: a metal2 ring through the eight outer emitters
lassign [emit 0 0] x0 y0
lassign [emit 2 2] x2 y2
hwire metal2 $y0 $x0 $x2 0.50
hwire metal2 $y2 $x0 $x2 0.50
vwire metal2 $x0 $y0 $y2 0.50
vwire metal2 $x2 $y0 $y2 0.50
for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        if {$i == 1 && $j == 1} continue
        lassign [emit $i $j] ex ey
        if {$i == 0 && $j == 0} { via123 $ex $ey } else { via12 $ex $ey }
    }
}
drop E2 $x0 $y0
# A: Q1's emitter, the centre
lassign [emit 1 1] ex ey
via123 $ex $ey
drop A $ex $ey
# VBB: a metal1 line over each column's base rings (left side), mcons on every base ring,
# joined below the array
for {set i 0} {$i < 3} {incr i} {
    set bx [expr {$px + $i * $qp + 1.125}]
    vwire metal1 $bx -1.0 [expr {2 * $qp + 5.6}] 0.36
    for {set j 0} {$j < 3} {incr j} {
        foreach dy {2.0 3.35 4.7} { mcon_at $bx [expr {$j * $qp + $dy}] }
    }
}
hwire metal1 -0.8 [expr {$px + 0.945}] [expr {$px + 2 * $qp + 1.305}] 0.40
via123 [expr {$px + 1.125}] -0.8
drop VBB [expr {$px + 1.125}] -0.8
# VSS: the collector ring of the lower left cell, up in metal1 to a via stack under the
# emitter
mcon_at [expr {$px + 5.0}] 0.38
vwire metal1 [expr {$px + 5.0}] 0.38 1.25 0.35
via123 [expr {$px + 5.0}] 1.25
drop VSS [expr {$px + 5.0}] 1.25
set xright [expr {$px + 2 * $qp + 6.70}]

# ---------------------------------------------------------------- channel and ports
# Buses (metal4, 0.6 wide, 1.2 pitch) from the left edge to each net's last drop.
set nets {VSS VBB VREF T2 IZ VHOLD D8 VBP A B E2}
set ports {VSS VBB VREF T2 IZ VHOLD D8 VBP}
set xl -2.0
set busy [dict create]
set k 0
foreach n $nets { dict set busy $n [expr {-3.0 - 1.2 * $k}]; incr k }
# drops of different nets must lie 0.8 um apart (metal3 0.5 wide, 0.3 apart)
set sorted [lsort -real -index 1 $drops]
for {set i 1} {$i < [llength $sorted]} {incr i} {
    lassign [lindex $sorted [expr {$i - 1}]] na xa
    lassign [lindex $sorted $i] nb xb
    if {$na ne $nb && $xb - $xa < 0.8} { error "drops $na and $nb at x $xa and $xb clash" }
}
set xmax [dict create]
foreach d $drops {
    lassign $d n dx dy
    if {![dict exists $busy $n]} { error "no bus for net $n" }
    set by [dict get $busy $n]
    vwire metal3 $dx $dy $by 0.50
    via34 $dx $by
    if {![dict exists $xmax $n] || $dx > [dict get $xmax $n]} { dict set xmax $n $dx }
}
foreach n $nets {
    if {![dict exists $xmax $n]} { error "net $n has no drop" }
    set by [dict get $busy $n]
    hwire metal4 $by $xl [expr {[dict get $xmax $n] + 0.25}] 0.60
    box values [g $xl] [g [expr {$by - 0.3}]] [g [expr {$xl + 1.0}]] [g [expr {$by + 0.3}]]
    label $n c metal4
    if {[lsearch $ports $n] >= 0} { port make }
}

# ---------------------------------------------------------------- output
select top cell
set bb [box values]
select clear
puts [format "lakra_core_array: %.2f x %.2f um; MOS column, bottom to top: %s" \
    [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}] $seq]
file mkdir build/layout
gds write build/layout/lakra_core_array.gds
quit -noprompt
