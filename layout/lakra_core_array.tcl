# lakra_core_array: the reference core's matched devices (spice/lakra_core_array.spice), drawn
# from the kit's device generators with explicit coordinates; no router.
#
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/lakra_core_array.tcl
# Writes build/layout/lakra_core_array.gds.
#
# Floorplan: two columns on y = 0, a channel of buses below.
#   Left:  the RC array (RCA with RCB), whose 306 um segments set the cell's height.
#   Right: a stack, bottom to top: MOS column | PNP 3x3 | R1 array | R_X/R3 array | RG array |
#          CXF | CA. Each block of the stack is drawn at the leftmost x of the column where its
#          own metal3 drops clear every drop already drawn (0.8 um between nets) and no drop
#          crosses a MIM's plate; the script finds that x and prints it.
# Below y = 0 a channel of metal4 buses, one per net, runs the whole width; each block drops
# its terminals to its bus on a vertical metal3 line (via3 at the bus), over the blocks below it
# where it must. Port labels sit on the buses' left ends. Layers: li and metal1 inside the
# devices, metal2 for the resistor arrays' series jumpers and the PNP emitters, metal3 for the
# drops, metal4 for the buses and the MIM top plates.
#
#   PNP: the kit's pnp_05v5_W3p40L3p40 as one 3x3 array at its own pitch; Q1 in the centre
#        (A), the 8 units around it are Q2 (emitters joined on a metal2 ring, E2). Bases (the
#        nbase rings) tied by one metal1 line per column (VBB); collectors are the substrate.
#   Resistors: res_high_po segments of one generator array per resistor group, a dummy at
#        each end (both pads on the guard ring, so on VSS; LVS drops shorted dummies). Chains
#        of one array interleave A B B A: RCA with RCB; R_XA + R3A with R_XB + R3B (each one
#        chain of 21 segments with its tap after segment 14: VREF on the A side, T2M on the B
#        side); R1's two strings. Each chain enters its first segment at the bottom and
#        zigzags: jumpers alternate top and bottom on metal2, one track per chain, so two
#        interleaved chains never cross. A tap drops from its jumper. A chain of an even count
#        ends at the bottom; one of an odd count ends at the top and leaves over the upper ring
#        on metal2 for a metal3 line right of the array.
#   MOS: nfet_01v8 units stacked in one column, guard rings shared; from the middle out: M4 at
#        the centre, the single units next to it (M4R above, MVBP below), then the pairs of
#        M8C, then M7 and M8 in pairs A B B A (M7 M8 M8 M7 M7 M8 M8 M7 on each side), mirrored,
#        a dummy (gate, source, drain on VSS) at each end. M4, M7, M8 and M8C share the
#        column's centre; M4R and MVBP sit one unit pitch above and below it.
#        Sources on the left (tied to the ring in li), drains on the right to one metal3 line
#        per drain net, gates on the top poly strap to one metal3 line per gate net.
#   MIM: cap_mim_m3_1, bottom plate (metal3) on VSS, top plate (metal4) to its net on a metal4
#        strap that leaves below the plate for a via3 and a metal3 drop.
#
# The values below are today's spice/lakra_core_array.spice. Change them here (or, for a trial,
# through the environment variable LAKRA_CORE, a Tcl dict merged over them); the script
# checks the chains, tracks and spacings it derives and stops with an error if they clash.
set core [dict create \
    RX {segs 14 l 17.5 w 0.35} \
    R3 {segs 7 l 17.5 w 0.35} \
    R1 {segs 10 strings 2 l 17.5 w 0.35} \
    RC {segs 24 l 306.0 w 0.35} \
    RG {segs 20 l 30.0 w 0.35} \
    CA {w 30 l 30 xs 29.0 xv 31.0} \
    CXF {w 20 l 20 xs 17.0 xv 19.0} \
    res_dummies 1 \
    mos {w 3.2 l 20} \
    units {M4 1 M4R 1 MVBP 1 M8C 2 M7 8 M8 8} \
    mos_dummies 1 \
]
if {[info exists ::env(LAKRA_CORE)]} {
    set core [dict merge $core $::env(LAKRA_CORE)]
}

# ---------------------------------------------------------------- geometry helpers (um)
# All coordinates are rounded to the 5 nm grid. In a dry run (::dry 1) nothing is painted or
# placed: a block is drawn dry first to learn its drops, then for real where they fit.
# g, place and the plain rect, sq, hwire, vwire: layout/leaf.tcl (shared by the leaves)
source layout/leaf.tcl
set dry 0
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
# Keep-outs: a MIM's bottom plate (metal3, with its net), which no other net's drop may cross.
set drops {}
set keepouts {}
proc drop {net x y} { global drops; lappend drops [list $net [g $x] [g $y]] }
proc keepout {net x1 y1 x2 y2} {
    global keepouts
    if {!$::dry} { lappend keepouts [list $net $x1 $y1 $x2 $y2] }
}
# Does drop d (net x y) clash with the drops and keep-outs in the lists? Metal3 lines are 0.5
# wide and 0.3 apart: drops 0.8 apart, or of one net overlapping (under 0.5 apart); a MIM's
# bottom plate keeps 1.2 um from other metal3 (capm.2b), so a drop's centre 1.5 um.
proc clashes {d dlist klist} {
    lassign $d n x y
    foreach e $dlist {
        lassign $e m xe
        set dx [expr {abs($xe - $x)}]
        if {$dx < 0.8 && ($m ne $n || $dx >= 0.5)} { return "drops $n and $m at x $x and $xe" }
    }
    foreach k $klist {
        lassign $k m x1 y1 x2 y2
        if {$m ne $n && $y > $y1 - 1.5 && $x + 1.5 > $x1 && $x - 1.5 < $x2} {
            return "drop $n at x $x crosses the $m plate at x $x1..$x2"
        }
    }
    return ""
}

# a symmetric box about a device's origin, for place's fb
proc sym {hx hy} { return [list [expr {-$hx}] [expr {-$hy}] $hx $hy] }

# ---------------------------------------------------------------- resistor arrays
# One generator array of segments; chains is a list of {nseg nodes}, nodes a list of {k net}:
# net at node k (k = 0 the first segment's lower end, k = nseg the chain's end; an inner k is a
# tap). Two chains are interleaved A B B A (two at most). Block's lower left at (xleft, ybase).
# Returns {right edge, top edge} of what it drew.
proc res_array {inst w l chains ndum xleft ybase} {
    set nch [llength $chains]
    if {$nch < 1 || $nch > 2} { error "$inst: one or two chains per array" }
    set nseg [lindex $chains 0 0]
    foreach c $chains {
        if {[lindex $c 0] != $nseg} { error "$inst: interleaved chains need equal segment counts" }
        if {$nseg < 1} { error "$inst: a chain needs a segment" }
        set ks [lsort -integer [dict keys [lindex $c 1]]]
        if {[lindex $ks 0] != 0 || [lindex $ks end] != $nseg} {
            error "$inst: a chain's nodes must name both its ends"
        }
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
    # line on the FIXED_BBOX. Checked against the box the generator reports.
    set pitch [expr {$w + 0.48}]
    set hb [expr {($l - 0.16) / 2.0}]
    set xpc 2.16
    set hw [expr {($nx - 1) * $pitch / 2.0 + $w / 2.0 + 0.48 + 0.085}]
    set hh [expr {$hb + $xpc + 0.48 + 0.085}]
    set cx [expr {$xleft + $hw}]
    set cy [expr {$ybase + $hh}]
    place $gen $inst $p $cx $cy [sym $hw $hh]
    set ring_l [expr {$cx - $hw}]
    set ring_r [expr {$cx + $hw}]
    set ring_b [expr {$cy - $hh}]
    set ring_t [expr {$cy + $hh}]
    # pad centres and jumper tracks (measured from the body's end outwards)
    set ytop [expr {$cy + $hb + $xpc / 2.0}]
    set ybot [expr {$cy - $hb - $xpc / 2.0}]
    set track {0.5 1.6}
    # segment order: dummies, the chains, dummies; two chains as 0 1 1 0, 0 1 1 0, ... (a
    # common centroid when the count is even; an odd count ends 0 1)
    set order {}
    for {set i 0} {$i < $ndum} {incr i} { lappend order D }
    for {set s 0} {$s < $nch * $nseg} {incr s} {
        if {$nch == 1} { lappend order 0 } else { lappend order [lindex {0 1 1 0} [expr {$s % 4}]] }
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
    set topjumps {}
    for {set c 0} {$c < $nch} {incr c} {
        lassign [lindex $chains $c] nseg nodes
        set pos {}
        for {set k 0} {$k < $nx} {incr k} { if {[lindex $order $k] eq $c} { lappend pos $k } }
        set x0 [lindex $segx [lindex $pos 0]]
        via123 $x0 $ybot
        drop [dict get $nodes 0] $x0 $ybot
        # jumper i joins segment i's end to segment i + 1's start: node i + 1
        for {set i 0} {$i < $nseg - 1} {incr i} {
            set xa [lindex $segx [lindex $pos $i]]
            set xb [lindex $segx [lindex $pos [expr {$i + 1}]]]
            if {$i % 2 == 0} {
                set yt [expr {$cy + $hb + [lindex $track $c]}]
                lappend topjumps [list $c $xa $xb]
            } else {
                set yt [expr {$cy - $hb - [lindex $track $c]}]
            }
            via12 $xa $yt
            via12 $xb $yt
            hwire metal2 $yt $xa $xb 0.30
            if {[dict exists $nodes [expr {$i + 1}]]} {
                # a tap: down from the jumper's left via
                via23 $xa $yt
                drop [dict get $nodes [expr {$i + 1}]] $xa $yt
            }
        }
        set xe [lindex $segx [lindex $pos end]]
        if {$nseg % 2 == 0} {
            via123 $xe $ybot
            drop [dict get $nodes $nseg] $xe $ybot
        } else {
            # ends at the top: out over the upper ring on metal2, down the right side
            lappend topends [list [dict get $nodes $nseg] $xe]
        }
    }
    # Top ends, left to right: the leftmost rises highest, so no metal2 crosses another;
    # each then drops on its own metal3 line right of the ring.
    set nt [llength $topends]
    foreach te $topends {
        lassign $te net xe
        foreach j $topjumps {
            lassign $j c xa xb
            if {$xa < $xe && $xe < $xb} { error "$inst: the end $net rises through a top jumper" }
        }
    }
    set xout $ring_r
    set yout $ring_t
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
        set yout [expr {max($yout, $yt + 0.25)}]
    }
    # ring to VSS: mcon on the lower left corner, metal1 down to a via stack
    mcon_at $ring_l $ring_b
    vwire metal1 $ring_l $ring_b [expr {$ring_b - 1.2}] 0.35
    via123 $ring_l [expr {$ring_b - 1.2}]
    drop VSS $ring_l [expr {$ring_b - 1.2}]
    return [list $xout $yout]
}

# ---------------------------------------------------------------- MOS column
# Sequence, bottom to top, from the middle out: the M4 units; the units of a device with an odd
# count (M4R, MVBP), one each side, upper side first; the pairs of M8C; then M7 and M8 in pairs
# A B B A; mirrored on both sides, then the dummies.
proc mos_sequence {units ndum} {
    set lower {}
    set upper {}
    set side 0
    # odd units next to the centre
    foreach d {M4R MVBP M8C M7 M8} {
        if {[dict get $units $d] % 2} {
            if {$side == 0} { lappend upper $d } else { lappend lower $d }
            set side [expr {1 - $side}]
        }
    }
    # pairs: M4R, MVBP and M8C first, then M7/M8 as A B B A
    foreach d {M4R MVBP M8C} {
        for {set i 0} {$i < [dict get $units $d] / 2} {incr i} { lappend lower $d; lappend upper $d }
    }
    set a [expr {[dict get $units M7] / 2}]
    set b [expr {[dict get $units M8] / 2}]
    set pat {M7 M8 M8 M7}
    set j 0
    while {$a > 0 || $b > 0} {
        set d [lindex $pat [expr {$j % 4}]]
        incr j
        if {$d eq "M7" && $a == 0} { set d M8 }
        if {$d eq "M8" && $b == 0} { set d M7 }
        if {$d eq "M7"} { incr a -1 } else { incr b -1 }
        lappend lower $d; lappend upper $d
    }
    set seq {}
    for {set i 0} {$i < $ndum} {incr i} { lappend seq D }
    set seq [concat $seq [lreverse $lower] [lrepeat [dict get $units M4] M4] $upper]
    for {set i 0} {$i < $ndum} {incr i} { lappend seq D }
    return $seq
}
# each unit's gate, drain (source on VSS), from the schematic
set mosnet {M4 {VREF IZ} MVBP {VREF VBP} M7 {A VHOLD} M8 {B D8} M8C {B D8C} M4R {VXF D4R}}
proc mos_column {seq w l xleft ybase} {
    global mosnet
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    # the generator's ring (li, 0.17) has its centre line on the FIXED_BBOX: L/2 + 0.715 to
    # the side, W/2 + 0.785 above and below; source/drain metal1 strips at +-(L/2 + 0.145);
    # the gate's poly straps (li and metal1, 0.23 high) centred W/2 + 0.275 above and below.
    set mhx [expr {$l / 2.0 + 0.715}]
    set mhy [expr {$w / 2.0 + 0.785}]
    set sdx [expr {$l / 2.0 + 0.145}]
    set gy  [expr {$w / 2.0 + 0.275}]
    set mx  [expr {$xleft + $mhx}]
    set pitch [expr {2 * $mhy}]
    # metal3 lines: gate nets over the channel area, drain nets right of the ring
    set gtrack [dict create]
    set k 0
    foreach n {A B VREF VXF} { dict set gtrack $n [expr {$mx - $l / 2.0 + 3.0 + 1.5 * $k}]; incr k }
    if {[dict get $gtrack VXF] > $mx + $l / 2.0 - 0.5} { error "MOS: gate lines overrun the gate" }
    set dtrack [dict create]
    set k 0
    foreach n {VHOLD D8 IZ VBP D8C D4R} {
        dict set dtrack $n [expr {$mx + $mhx + 1.3 + 1.0 * $k}]; incr k
    }
    set i 0
    foreach d $seq {
        set cy [expr {$ybase + $mhy + $i * $pitch}]
        place sky130_fd_pr__nfet_01v8 XM${i}_$d $p $mx $cy [sym $mhx $mhy]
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
    set vx [expr {$mx - $l / 2.0 + 1.0}]
    mcon_at $vx $ybase
    vwire metal1 $vx $ybase [expr {$ybase - 1.2}] 0.35
    via123 $vx [expr {$ybase - 1.2}]
    drop VSS $vx [expr {$ybase - 1.2}]
    return [list [expr {[dict get $dtrack D4R] + 0.25}] [expr {$ybase + [llength $seq] * $pitch}]]
}

# ---------------------------------------------------------------- PNP 3x3
# The kit's cell is 6.70 um square at a 6.44 um pitch (rings shared). In a cell: collector
# ring (li) 0.13..0.635 from the edge, base ring (nbase tap, li) 0.945..1.305, emitter
# (metal1) 1.825..4.875, so its centre at 3.35.
proc pnp_array {px py} {
    set p [sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults]
    dict set p nx 3
    dict set p ny 3
    set qp [dict get $p xstep]
    place sky130_fd_pr__pnp_05v5_W3p40L3p40 XQ $p $px $py {0 0 0 0}
    set emit {}
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            dict set emit $i$j [list [expr {$px + $i * $qp + 3.35}] [expr {$py + $j * $qp + 3.35}]]
        }
    }
    # E2: a metal2 ring through the eight outer emitters
    lassign [dict get $emit 00] x0 y0
    lassign [dict get $emit 22] x2 y2
    hwire metal2 $y0 $x0 $x2 0.50
    hwire metal2 $y2 $x0 $x2 0.50
    vwire metal2 $x0 $y0 $y2 0.50
    vwire metal2 $x2 $y0 $y2 0.50
    dict for {ij xy} $emit {
        if {$ij eq "11"} continue
        lassign $xy ex ey
        if {$ij eq "00"} { via123 $ex $ey } else { via12 $ex $ey }
    }
    drop E2 $x0 $y0
    # A: Q1's emitter, the centre
    lassign [dict get $emit 11] ex ey
    via123 $ex $ey
    drop A $ex $ey
    # VBB: a metal1 line over each column's base rings (left side), mcons on every base ring,
    # joined below the array
    for {set i 0} {$i < 3} {incr i} {
        set bx [expr {$px + $i * $qp + 1.125}]
        vwire metal1 $bx [expr {$py - 1.0}] [expr {$py + 2 * $qp + 5.6}] 0.36
        for {set j 0} {$j < 3} {incr j} {
            foreach dy {2.0 3.35 4.7} { mcon_at $bx [expr {$py + $j * $qp + $dy}] }
        }
    }
    hwire metal1 [expr {$py - 0.8}] [expr {$px + 0.945}] [expr {$px + 2 * $qp + 1.305}] 0.40
    via123 [expr {$px + 1.125}] [expr {$py - 0.8}]
    drop VBB [expr {$px + 1.125}] [expr {$py - 0.8}]
    # VSS: the collector ring of the lower left cell, up in metal1 to a via stack under the
    # emitter
    mcon_at [expr {$px + 5.0}] [expr {$py + 0.38}]
    vwire metal1 [expr {$px + 5.0}] [expr {$py + 0.38}] [expr {$py + 1.25}] 0.35
    via123 [expr {$px + 5.0}] [expr {$py + 1.25}]
    drop VSS [expr {$px + 5.0}] [expr {$py + 1.25}]
    return [list [expr {$px + 2 * $qp + 6.70}] [expr {$py + 2 * $qp + 6.70 + 0.0}]]
}

# ---------------------------------------------------------------- MIM capacitor
# cap_mim_m3_1 of capm w x l. The generator's cell about its origin (checked: FIXED_BBOX):
# bottom plate metal3 +-(w/2 + 0.93) x +-(l/2 + 0.2); capm w x l from x = -(w/2 + 0.73); the
# top plate's metal4 over it from x = -(w/2 + 0.535) to w/2 - 0.925, +-(l/2 - 0.195); a metal4
# strip on the bottom plate at the right edge. FIXED_BBOX: -(w/2 + 0.93) .. w/2 - 0.53 in x.
# The top plate (net top) leaves on a metal4 strap, 1.0 wide at xs from the plate's left end,
# down to a via3 2.0 below the bottom plate (capm.2b: 1.2 um from the plate to other metal3;
# capm.11: 1.34 um from capm); the bottom plate (VSS) drops in metal3 from its lower edge at xv
# from its left end.
proc mim {inst w l top xs xv xleft ybase} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    set mx1 [expr {-($w / 2.0 + 0.93)}]
    set my1 [expr {-($l / 2.0 + 0.2)}]
    set cx [expr {$xleft - $mx1}]
    set cy [expr {$ybase - $my1}]
    place sky130_fd_pr__cap_mim_m3_1 $inst $p $cx $cy \
        [list $mx1 $my1 [expr {$w / 2.0 - 0.53}] [expr {$l / 2.0 + 0.2}]]
    set x1 $xleft
    set x2 [expr {$cx + $w / 2.0 + 0.93}]
    set y1 $ybase
    set y2 [expr {$cy + $l / 2.0 + 0.2}]
    keepout VSS $x1 $y1 $x2 $y2
    # top plate: metal4 strap from inside the plate down past the bottom plate's edge
    set t1 [expr {$cx - ($w / 2.0 + 0.535)}]
    set t2 [expr {$cx + $w / 2.0 - 0.925}]
    set xt [expr {$x1 + $xs}]
    if {$xt - 0.5 < $t1 || $xt + 0.5 > $t2} { error "$inst: top plate strap off the plate" }
    set yv [expr {$y1 - 2.0}]
    vwire metal4 $xt [expr {$cy - $l / 2.0 + 1.0}] [expr {$yv - 0.25}] 1.0
    via34 $xt $yv
    drop $top $xt $yv
    # bottom plate
    set xb [expr {$x1 + $xv}]
    if {$xb - 0.25 < $x1 || $xb + 0.25 > $x2} { error "$inst: bottom plate drop off the plate" }
    drop VSS $xb [expr {$y1 + 0.3}]
    return [list $x2 $y2]
}

# ---------------------------------------------------------------- top cell
drc off
units microns
load lakra_core_array
set gap 3.0 ;# between blocks: guard ring to guard ring

# Left column: the RC array
set r [dict get $core RC]
set n [dict get $r segs]
lassign [res_array XRC [dict get $r w] [dict get $r l] \
    [list [list $n [list 0 A $n VBB]] [list $n [list 0 B $n VBB]]] \
    [dict get $core res_dummies] 0.0 0.0] xrc ytop_rc
set colx [expr {$xrc + $gap}]

# Right column: each block as a command with {X} and {Y} for its lower left corner
set rx [dict get $core RX]
set r3 [dict get $core R3]
if {[dict get $rx w] != [dict get $r3 w] || [dict get $rx l] != [dict get $r3 l]} {
    error "R_X and R3 share one array: one segment for both"
}
set nx3 [expr {[dict get $rx segs] + [dict get $r3 segs]}]
set r1 [dict get $core R1]
if {[dict get $r1 strings] != 2} { error "R1: two strings, interleaved in one array" }
set rg [dict get $core RG]
set ca [dict get $core CA]
set cxf [dict get $core CXF]
set seq [mos_sequence [dict get $core units] [dict get $core mos_dummies]]
set nunits 0
dict for {d c} [dict get $core units] { incr nunits $c }
if {[llength $seq] != $nunits + 2 * [dict get $core mos_dummies]} { error "MOS: sequence lost a unit" }
set stack [list \
    MOS [list mos_column $seq [dict get $core mos w] [dict get $core mos l] @X@ @Y@] \
    PNP [list pnp_array @X@ @Y@] \
    R1 [list res_array XR1 [dict get $r1 w] [dict get $r1 l] \
        [list [list [dict get $r1 segs] [list 0 B [dict get $r1 segs] E2]] \
              [list [dict get $r1 segs] [list 0 B [dict get $r1 segs] E2]]] \
        [dict get $core res_dummies] @X@ @Y@] \
    RX3 [list res_array XRX3 [dict get $rx w] [dict get $rx l] \
        [list [list $nx3 [list 0 VX [dict get $rx segs] VREF $nx3 A]] \
              [list $nx3 [list 0 T2 $nx3 B]]] \
        [dict get $core res_dummies] @X@ @Y@] \
    RG [list res_array XRG [dict get $rg w] [dict get $rg l] \
        [list [list [dict get $rg segs] [list 0 VX [dict get $rg segs] VXF]]] \
        [dict get $core res_dummies] @X@ @Y@] \
    CXF [list mim XCXF [dict get $cxf w] [dict get $cxf l] VXF [dict get $cxf xs] [dict get $cxf xv] @X@ @Y@] \
    CA [list mim XCA0 [dict get $ca w] [dict get $ca l] A [dict get $ca xs] [dict get $ca xv] @X@ @Y@] \
]
# First the heights, bottom to top (a dry run of each block: its height does not depend on
# x); then, widest first, each block at the leftmost offset in the column where its drops
# clear those already drawn (0.05 um steps).
set y 0.0
set ybase [dict create]
foreach {name cmd} $stack {
    dict set ybase $name $y
    set ::dry 1
    set saved $drops
    lassign [{*}[string map [list @X@ $colx @Y@ $y] $cmd]] bxr byt
    set drops $saved
    set ::dry 0
    set y [expr {$byt + $gap + 1.2}]
}
set ytop [expr {max($ytop_rc, $y - $gap - 1.2)}]
set xright $colx
set floor [dict create]
set order {RX3 MOS PNP R1 RG CXF CA}
if {[info exists ::env(LAKRA_ORDER)]} { set order $::env(LAKRA_ORDER) }
foreach name $order {
    set cmd [dict get $stack $name]
    set y [dict get $ybase $name]
    set ::dry 1
    set saved $drops
    set drops {}
    {*}[string map [list @X@ $colx @Y@ $y] $cmd]
    set own $drops
    set drops $saved
    set ::dry 0
    for {set i 0} {$i < [llength $own]} {incr i} {
        set c [clashes [lindex $own $i] [lrange $own [expr {$i + 1}] end] {}]
        if {$c ne ""} { error "$name: its own $c" }
    }
    set off -1
    for {set s 0} {$s < 2000} {incr s} {
        set o [expr {$s * 0.05}]
        set ok 1
        foreach d $own {
            lassign $d n dx dy
            if {[clashes [list $n [expr {$dx + $o}] $dy] $drops $keepouts] ne ""} { set ok 0; break }
        }
        if {$ok} { set off $o; break }
    }
    if {$off < 0} { error "$name: no place in the column where its drops clear the others" }
    set bx [expr {$colx + $off}]
    lassign [{*}[string map [list @X@ $bx @Y@ $y] $cmd]] bxr byt
    dict set floor $name [format "%s at (%.2f, %.2f)" $name $bx $y]
    set xright [expr {max($xright, $bxr)}]
}
set floor [lmap {name cmd} $stack {dict get $floor $name}]

# ---------------------------------------------------------------- channel and ports
# Buses (metal4, 0.6 wide, 1.2 pitch) from the left edge to each net's last drop.
set nets {VSS VBB VX VREF T2 IZ VHOLD D8 VBP D4R D8C A B E2 VXF}
set ports {VSS VBB VX VREF T2 IZ VHOLD D8 VBP D4R D8C}
set xl -2.0
set busy [dict create]
set k 0
foreach n $nets { dict set busy $n [expr {-3.0 - 1.2 * $k}]; incr k }
# every drop checked against every other and the plates (the search above placed them so)
for {set i 0} {$i < [llength $drops]} {incr i} {
    set c [clashes [lindex $drops $i] [lrange $drops [expr {$i + 1}] end] $keepouts]
    if {$c ne ""} { error $c }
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
lassign [leaf_size] W H
puts [format "lakra_core_array: %.2f x %.2f um; MOS column, bottom to top: %s" $W $H $seq]
puts "lakra_core_array: [join $floor {; }]"
write_leaf lakra_core_array
