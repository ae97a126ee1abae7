# lakra_amp: the two-stage amplifier that holds IZ at VHOLD (spice/lakra_amp.spice), drawn from
# the kit's device generators with explicit coordinates; no router.
#
# Run from the project's root (make layout-lakra_amp):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/lakra_amp.tcl
# Writes build/layout/lakra_amp.gds.
#
# Floorplan: the 15 cap_mim_m3_1 tiles (30 x 30 um) are one array of 5 columns and 3 rows whose
# bottom plates (metal3) are one VSS sheet; every device sits under it, wired in li, metal1 and
# metal2 only (architecture, "Every leaf drawn": a MIM tile may sit over devices and metal1/2,
# never over another net's metal3). Below the array a channel holds the pins (metal3) and the
# top plates' landings (metal4 strap, via3, via2 down to metal2).
#   MIM columns (x) and rows (y), bottom row first:
#     column 0: CIN (INF) | CC | CC     columns 1, 2: CC (NC)     columns 3, 4: CI (INP)
#   Each column's top plates are joined on metal4 across the row gaps; a column leaves on a
#   metal4 strap below the array (CIN, CC of columns 1 and 2, CI), or above it (CC of column 0,
#   joined there to column 1). A tile's own bottom-plate via3 strip (metal4 on VSS) sits at its
#   right edge, so no top plate crosses from one column to the next.
#   Under the array, left to right:
#     RES   one res_high_po_0p35 array, 26 segments of 50 um: dummy, RI (20), dummy, RC (3),
#           dummy. Chains zigzag on metal1 bridges between neighbouring pads (no crossing).
#     PAIR  XM1 (A) / XM2 (B), pfet_01v8_lvt W 4 / L 8 units side by side in two rows of ten,
#           rings shared, one n-well on NT: D A B B A A B B A D over D B A A B B A A B D
#           (ABBA, the rows mirrored, so both halves share one centroid); the dummies' gate,
#           source and drain are on NT.
#     MIRROR XM3 (A) / XM4 (B), nfet_01v8 W 4 / L 8 units: D A B B A D, under units 2..7 of
#           the pair (same L, so the ring lines align), dummies on VSS.
#     XM6   4 nfet_01v8 W 2 / L 0.5 units in a row.
#     MD    the 16 diode units pfet_01v8 W 0.42 / L 0.5 in one row, a dummy at each end.
#     EN    MOU and MENP (pfet) over MN1D and MENN (nfet), at the MD row's right, away from
#           INP, INF and the pair; XMT (the tail) at the bottom right.
#   Wiring: metal2 lines along the rows (gates on the poly straps, drains at mid-height),
#   metal1 verticals along the shared ring lines of the pair and the mirror (N0 on ring line 4,
#   N1 on ring line 6), metal1 where a line must cross a metal2 one. VSS reaches the bottom
#   plate through via2 only in the gaps between capm tiles (never under capm).
# Every shape drawn here is registered with its net; a dry run first checks them: same-layer
# shapes of different nets keep their spacing, no via2 lands under capm, no other net's metal3
# comes near a plate. Then the same code draws.

# The sizes below are today's spice/lakra_amp.spice (the script stops if a derived place clashes).
set amp [dict create \
    pair {w 4 l 8 units 8} \
    mirror {w 4 l 8 units 2} \
    m6 {w 2 l 0.5 units 4} \
    md {w 0.42 l 0.5 units 16} \
    sw {w 0.42 l 0.5} \
    tail {w 2 l 2} \
    res {l 50 ri 20 rc 3} \
    mim {w 30 l 30} \
]

# ---------------------------------------------------------------- geometry helpers (um)
# Coordinates are rounded to the 5 nm grid. In the dry run (::dry 1) shapes are only registered.
# g and place: layout/leaf.tcl (shared by the leaves); rect and sq here register nets.
source layout/leaf.tcl
set dry 1
set shapes [dict create]
# one rectangle of a net on a layer: registered (both passes), painted (second pass)
proc rect {net layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    if {$::dry} {
        dict lappend ::shapes $layer [list $net $x1 $y1 $x2 $y2]
        return
    }
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}
proc sq {net layer x y s} {
    set h [expr {$s / 2.0}]
    rect $net $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc hw {net layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    rect $net $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vw {net layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $net $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
# Contacts: metals first, the cut last (painting a metal over a cut would erase it).
proc mc {net x y} { sq $net metal1 $x $y 0.35; sq $net mcon $x $y 0.17 }
proc v12 {net x y} { sq $net metal1 $x $y 0.40; sq $net metal2 $x $y 0.40; sq $net via1 $x $y 0.28 }
proc v23 {net x y} {
    via2_ok $net $x $y
    sq $net metal2 $x $y 0.40; sq $net metal3 $x $y 0.50; sq $net via2 $x $y 0.28
}
proc v123 {net x y} { v12 $net $x $y; v23 $net $x $y }
proc v34 {net x y} { sq $net metal3 $x $y 0.50; sq $net metal4 $x $y 0.50; sq $net via3 $x $y 0.32 }

# ---------------------------------------------------------------- the MIM array
# cap_mim_m3_1 w x l about its origin (checked: FIXED_BBOX): bottom plate metal3
# +-(w/2 + 0.93) x +-(l/2 + 0.2); capm from -(w/2 + 0.73) to w/2 - 0.73, +-l/2; the top
# plate's metal4 -(w/2 + 0.535) .. w/2 - 0.925, +-(l/2 - 0.195); the bottom plate's via3 strip
# (metal4, VSS) at w/2 + 0.43 .. w/2 + 0.91. Columns abut (one plate); rows 1.0 um apart in
# capm (capm.2a: 0.84), the plate filled between them.
set mw [dict get $amp mim w]
set ml [dict get $amp mim l]
set tpx [expr {$mw + 1.86}]
set tpy [expr {$ml + 1.0}]
set ncol 5
set nrow 3
set arr_w [expr {$ncol * $tpx}]
set arr_h [expr {($nrow - 1) * $tpy + $ml + 0.4}]
proc tile_c {i j} {
    global tpx tpy mw ml
    return [list [expr {$i * $tpx + $mw / 2.0 + 0.93}] [expr {$j * $tpy + $ml / 2.0 + 0.2}]]
}
# capm rectangles: via2 may not land in them, other nets' metal3 keeps 1.34 um from them
set capms {}
for {set i 0} {$i < $ncol} {incr i} {
    for {set j 0} {$j < $nrow} {incr j} {
        lassign [tile_c $i $j] cx cy
        lappend capms [list [expr {$cx - $mw / 2.0 - 0.73}] [expr {$cy - $ml / 2.0}] \
                            [expr {$cx + $mw / 2.0 - 0.73}] [expr {$cy + $ml / 2.0}]]
    }
}
proc via2_ok {net x y} {
    foreach c $::capms {
        lassign $c x1 y1 x2 y2
        if {$x > $x1 - 0.3 && $x < $x2 + 0.3 && $y > $y1 - 0.3 && $y < $y2 + 0.3} {
            error "via2 of $net at ($x, $y) under or next to capm"
        }
    }
    if {$net ne "VSS" && $y > -1.5} { error "via2 of $net at ($x, $y) inside the VSS plate" }
}
# the capm-free bands where VSS drops to the plate: between columns, between rows
proc xband {i} { global tpx mw; return [expr {($i + 1) * $tpx - 0.73}] }
proc yband {j} { global tpy ml; return [expr {$j * $tpy + $ml + 0.2 + 0.5}] }

# net of each tile, {column row}; and how each column leaves
set tnet [dict create]
foreach ij {{0 0}} { dict set tnet $ij INF }
foreach ij {{0 1} {0 2} {1 0} {1 1} {1 2} {2 0} {2 1} {2 2}} { dict set tnet $ij NC }
foreach ij {{3 0} {3 1} {3 2} {4 0} {4 1} {4 2}} { dict set tnet $ij INP }
set counts [dict create]
dict for {ij n} $tnet { dict incr counts $n }
if {[dict get $counts INF] != 1 || [dict get $counts NC] != 8 || [dict get $counts INP] != 6} {
    error "MIM tiles: CIN 1, CC 8, CI 6"
}

proc mim_array {} {
    global amp tnet ncol nrow mw ml tpx tpy arr_w arr_h
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $mw
    dict set p l $ml
    set k 0
    for {set i 0} {$i < $ncol} {incr i} {
        for {set j 0} {$j < $nrow} {incr j} {
            lassign [tile_c $i $j] cx cy
            set n [dict get $tnet [list $i $j]]
            set inst [dict get {INF XCIN NC XCC INP XCI} $n]$k
            incr k
            place sky130_fd_pr__cap_mim_m3_1 $inst $p $cx $cy \
                [list [expr {-($mw / 2.0 + 0.93)}] [expr {-($ml / 2.0 + 0.2)}] \
                      [expr {$mw / 2.0 - 0.53}] [expr {$ml / 2.0 + 0.2}]]
            # top plates of one net joined across the row gap, 4 um wide at the plate's middle
            if {$j + 1 < $nrow && [dict get $tnet [list $i [expr {$j + 1}]]] eq $n} {
                set xm [expr {$cx - 0.73}]
                rect $n metal4 [expr {$xm - 2.0}] [expr {$cy + $ml / 2.0 - 1.0}] \
                    [expr {$xm + 2.0}] [expr {$cy + $tpy - $ml / 2.0 + 1.0}]
            }
        }
    }
    # the bottom plates as one VSS sheet (the row gaps filled)
    rect VSS metal3 0 0 $arr_w $arr_h
}
# a top plate's strap out of the array: from inside the plate of tile (i, j) to y = yend
proc strap {i j x yend} {
    global ml
    lassign [tile_c $i $j] cx cy
    set n [dict get $::tnet [list $i $j]]
    set x1 [expr {$cx - $::mw / 2.0 - 0.535}]
    set x2 [expr {$cx + $::mw / 2.0 - 0.925}]
    if {$x - 0.5 < $x1 || $x + 0.5 > $x2} { error "strap of $n at x $x off its plate" }
    if {$yend < $cy} { set yin [expr {$cy - $ml / 2.0 + 1.0}] } else { set yin [expr {$cy + $ml / 2.0 - 1.0}] }
    vw $n metal4 $x $yin $yend 1.0
}

# ---------------------------------------------------------------- MOS units
# The generators' rings (li, 0.17) have their centre line on the FIXED_BBOX: L/2 + 0.715 to the
# side; W/2 + 0.785 (nfet) or W/2 + 0.83 (pfet) above and below. Source/drain metal1 strips
# (0.23) at +-(L/2 + 0.145); the gate's poly straps (li and metal1, 0.23 high) centred
# W/2 + 0.275 (nfet) or W/2 + 0.32 (pfet) above and below. Units side by side share the ring.
proc mos_geo {type w l} {
    set hy [expr {$w / 2.0 + ($type eq "n" ? 0.785 : 0.83)}]
    set gy [expr {$w / 2.0 + ($type eq "n" ? 0.275 : 0.32)}]
    return [dict create hx [expr {$l / 2.0 + 0.715}] hy $hy gy $gy sd [expr {$l / 2.0 + 0.145}]]
}
# A row of units from x0 (left ring line) at centre height cy. kinds: list of unit names;
# D is a dummy (gate, source, drain on the ring's net). Returns the unit centres' x.
proc mos_row {gen type w l x0 cy names ring} {
    set p [sky130::${gen}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    set G [mos_geo $type $w $l]
    set hx [dict get $G hx]; set hy [dict get $G hy]; set gy [dict get $G gy]; set sd [dict get $G sd]
    set xs {}
    set k 0
    foreach nm $names {
        set ux [expr {$x0 + $hx + 2 * $hx * $k}]
        lappend xs $ux
        set inst [expr {$nm eq "D" ? "XD[string toupper $type]_[g $ux]_[g $cy]" : $nm}]
        place $gen [string map {. p - m} $inst] $p $ux $cy [list [expr {-$hx}] [expr {-$hy}] $hx $hy]
        # source to the left ring (li)
        hw $ring locali $cy [expr {$ux - $hx - 0.085}] [expr {$ux - $sd + 0.085}] [expr {min(0.6, $w - 0.12)}]
        if {$nm eq "D"} {
            # dummy: drain to the right ring, gate (top strap) up to the top ring, in li
            hw $ring locali $cy [expr {$ux + $sd - 0.085}] [expr {$ux + $hx + 0.085}] [expr {min(0.6, $w - 0.12)}]
            vw $ring locali $ux [expr {$cy + $gy - 0.085}] [expr {$cy + $hy + 0.085}] [expr {min(1.0, $l)}]
        }
        incr k
    }
    return $xs
}

# ---------------------------------------------------------------- resistor array
# res_high_po_0p35, nx segments at pitch w + 0.48 about the cell's centre; pads (xpc, li and
# metal1 0.25 wide) centred l/2 - 0.08 + 1.08 above and below; the guard ring (li) 0.48 beyond
# the outer segments and the pads, its centre line on the FIXED_BBOX.
proc res_block {order l xleft ybase} {
    set w 0.35
    set nx [llength $order]
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $l
    dict set p nx $nx
    set pitch [expr {$w + 0.48}]
    set hb [expr {($l - 0.16) / 2.0}]
    set hw [expr {($nx - 1) * $pitch / 2.0 + $w / 2.0 + 0.48 + 0.085}]
    set hh [expr {$hb + 2.16 + 0.48 + 0.085}]
    set cx [expr {$xleft + $hw}]
    set cy [expr {$ybase + $hh}]
    place sky130_fd_pr__res_high_po_0p35 XRES $p $cx $cy [list [expr {-$hw}] [expr {-$hh}] $hw $hh]
    set yt [expr {$cy + $hb + 1.08}]
    set yb [expr {$cy - $hb - 1.08}]
    set segx {}
    for {set k 0} {$k < $nx} {incr k} { lappend segx [expr {$cx + ($k - ($nx - 1) / 2.0) * $pitch}] }
    # chains: consecutive segments of one name in order; bridges alternate top, bottom
    set pads [dict create]
    set k 0
    while {$k < $nx} {
        set nm [lindex $order $k]
        set k1 $k
        while {$k1 + 1 < $nx && [lindex $order [expr {$k1 + 1}]] eq $nm} { incr k1 }
        set sx [lindex $segx $k]
        if {$nm eq "D"} {
            for {set d $k} {$d <= $k1} {incr d} {
                set dx [lindex $segx $d]
                vw VSS locali $dx [expr {$cy + $hb}] [expr {$cy + $hh + 0.085}] 0.35
                vw VSS locali $dx [expr {$cy - $hh - 0.085}] [expr {$cy - $hb}] 0.35
            }
        } else {
            for {set s $k} {$s < $k1} {incr s} {
                set yy [expr {($s - $k) % 2 == 0 ? $yt : $yb}]
                hw $nm.$s metal1 $yy [expr {[lindex $segx $s] - 0.125}] \
                    [expr {[lindex $segx [expr {$s + 1}]] + 0.125}] 0.60
            }
            dict set pads $nm start [list $sx $yb]
            set n [expr {$k1 - $k + 1}]
            dict set pads $nm end [list [lindex $segx $k1] [expr {$n % 2 == 0 ? $yb : $yt}]]
        }
        set k [expr {$k1 + 1}]
    }
    return [dict create pads $pads x1 $xleft y1 $ybase x2 [expr {$cx + $hw}] y2 [expr {$cy + $hh}] cy $cy]
}

# ---------------------------------------------------------------- the drawing
proc draw {} {
    global amp arr_w arr_h tpx
    mim_array

    # ---- resistors: D RI(20) D RC(3) D; RI from INN to INF, RC from NC to N1
    set ri [dict get $amp res ri]
    set rc [dict get $amp res rc]
    set order [concat D [lrepeat $ri RI] D [lrepeat $rc RC] D]
    set R [res_block $order [dict get $amp res l] 1.0 4.0]
    lassign [dict get $R pads RI start] x_inn y_inn
    lassign [dict get $R pads RI end] x_inf y_inf
    lassign [dict get $R pads RC start] x_nc y_nc
    lassign [dict get $R pads RC end] x_n1 y_n1
    if {$y_inf > $y_inn || $y_nc > $y_inn || $y_n1 < [dict get $R cy]} {
        error "RES: RI must end at the bottom (even count), RC at the top (odd count)"
    }
    foreach {n x y} [list INN $x_inn $y_inn INF $x_inf $y_inf NC $x_nc $y_nc N1 $x_n1 $y_n1] {
        v12 $n $x $y
    }
    # (the bridges are registered as RI.k and RC.k, the inner nodes: they touch only their pads)
    # VSS: the ring's right side to the plate in the row gap
    set rx2 [dict get $R x2]
    set yb0 [yband 0]
    mc VSS $rx2 $yb0
    hw VSS metal1 $yb0 $rx2 [expr {$rx2 + 1.2}] 0.35
    v123 VSS [expr {$rx2 + 1.2}] $yb0

    # ---- input pair: two rows of ten pfet_01v8_lvt units on NT
    set pw [dict get $amp pair w]; set pl [dict get $amp pair l]
    set P [mos_geo p $pw $pl]
    set phx [dict get $P hx]; set phy [dict get $P hy]; set pgy [dict get $P gy]; set psd [dict get $P sd]
    set px0 30.0
    set py0 64.0
    set rows {{D A B B A A B B A D} {D B A A B B A A B D}}
    set ring_line [list]
    for {set k 0} {$k <= 10} {incr k} { lappend ring_line [expr {$px0 + 2 * $phx * $k}] }
    set na 0; set nb 0
    set pcy {}
    for {set r 0} {$r < 2} {incr r} {
        set cy [expr {$py0 + $phy + 2 * $phy * $r}]
        lappend pcy $cy
        set names {}
        foreach u [lindex $rows $r] {
            if {$u eq "A"} { lappend names XM1_$na; incr na } elseif {$u eq "B"} { lappend names XM2_$nb; incr nb } else { lappend names D }
        }
        set xs [mos_row sky130_fd_pr__pfet_01v8_lvt p $pw $pl $px0 $cy $names NT]
        foreach u [lindex $rows $r] ux $xs {
            if {$u eq "A"} {
                v12 INF $ux [expr {$cy + $pgy}]
                v12 N0 [expr {$ux + $psd}] [expr {$cy + 0.9}]
            } elseif {$u eq "B"} {
                v12 INP $ux [expr {$cy - $pgy}]
                v12 N1 [expr {$ux + $psd}] [expr {$cy - 0.9}]
            }
        }
        # row lines (metal2): INF on the top straps, INP on the bottom straps, N0 and N1 drains
        hw INF metal2 [expr {$cy + $pgy}] 27.5 [expr {[lindex $ring_line 9] - $phx + 0.3}] 0.30
        hw INP metal2 [expr {$cy - $pgy}] [expr {[lindex $ring_line 1] + $phx - 0.3}] 126.5 0.30
        hw N0 metal2 [expr {$cy + 0.9}] [lindex $ring_line 1] [lindex $ring_line 9] 0.30
        hw N1 metal2 [expr {$cy - 0.9}] [lindex $ring_line 1] [lindex $ring_line 9] 0.30
    }
    if {$na != [dict get $amp pair units] || $nb != [dict get $amp pair units]} { error "PAIR: unit count" }
    set ptop [expr {$py0 + 4 * $phy}]
    # INF: the left end's join, from the RI end over the resistor array; INP: the right end's
    # join, down to the CI landing
    set yinf [expr {[dict get $R y2] + 1.7}]
    vw INF metal2 $x_inf $y_inf $yinf 0.30
    hw INF metal2 $yinf $x_inf 27.5 0.30
    vw INF metal2 27.5 [expr {$yinf - 0.15}] [expr {[lindex $pcy 1] + $pgy + 0.15}] 0.30
    vw INP metal2 126.5 -2.0 [expr {[lindex $pcy 1] - $pgy + 0.15}] 0.30

    # ---- mirror: nfet W 4 / L 8, D A B B A D under units 2..7 of the pair
    set mw_ [dict get $amp mirror w]; set ml_ [dict get $amp mirror l]
    set M [mos_geo n $mw_ $ml_]
    if {abs([dict get $M hx] - $phx) > 1e-6} { error "MIRROR: its L must equal the pair's (ring lines align)" }
    set mhy [dict get $M hy]; set mgy [dict get $M gy]; set msd [dict get $M sd]
    set mtop [expr {$py0 - 4.0}]
    set mcy [expr {$mtop - $mhy}]
    set xs [mos_row sky130_fd_pr__nfet_01v8 n $mw_ $ml_ [lindex $ring_line 2] $mcy \
        {D XM3_0 XM4_0 XM4_1 XM3_1 D} VSS]
    foreach u {D A B B A D} ux $xs {
        if {$u eq "D"} continue
        v12 N0 $ux [expr {$mcy + $mgy}]
        if {$u eq "A"} { v12 N0 [expr {$ux + $msd}] [expr {$mcy + 0.9}] } else { v12 N1 [expr {$ux + $msd}] [expr {$mcy - 0.9}] }
    }
    set mx1 [lindex $ring_line 3]
    set mx2 [lindex $ring_line 7]
    hw N0 metal2 [expr {$mcy + $mgy}] $mx1 $mx2 0.30
    hw N0 metal2 [expr {$mcy + 0.9}] $mx1 $mx2 0.30
    hw N1 metal2 [expr {$mcy - 0.9}] 46.0 $mx2 0.30
    # VSS: the top ring up to the plate in the row gap
    set yb1 [yband 1]
    mc VSS 53.0 $mtop
    vw VSS metal1 53.0 $mtop $yb1 0.35
    v123 VSS 53.0 $yb1
    # N1 from RC's end (top of the resistor array) to the mirror's N1 line
    hw N1 metal2 $y_n1 $x_n1 46.0 0.30
    vw N1 metal2 46.0 [expr {$mcy - 0.9 - 0.15}] [expr {$y_n1 + 0.15}] 0.30
    # N0 and N1 verticals (metal1) on ring lines 4 and 6, pair rows to mirror
    set xn0 [lindex $ring_line 4]
    set xn1 [lindex $ring_line 6]
    vw N0 metal1 $xn0 [expr {$mcy + 0.9 - 0.2}] [expr {[lindex $pcy 1] + 0.9 + 0.2}] 0.30
    foreach y [list [expr {$mcy + 0.9}] [expr {$mcy + $mgy}] [expr {[lindex $pcy 0] + 0.9}] [expr {[lindex $pcy 1] + 0.9}]] {
        v12 N0 $xn0 $y
    }
    foreach y [list [expr {$mcy - 0.9}] [expr {[lindex $pcy 0] - 0.9}] [expr {[lindex $pcy 1] - 0.9}]] {
        v12 N1 $xn1 $y
    }

    # ---- second stage XM6: nfet W 2 / L 0.5, gates N1, drains OUT
    set w6 [dict get $amp m6 w]; set l6 [dict get $amp m6 l]
    set S6 [mos_geo n $w6 $l6]
    set hx6 [dict get $S6 hx]; set hy6 [dict get $S6 hy]; set gy6 [dict get $S6 gy]; set sd6 [dict get $S6 sd]
    set x6 76.0
    set cy6 49.5
    set names {}
    for {set i 0} {$i < [dict get $amp m6 units]} {incr i} { lappend names XM6_$i }
    set xs [mos_row sky130_fd_pr__nfet_01v8 n $w6 $l6 $x6 $cy6 $names VSS]
    set yg6 [expr {$cy6 + $hy6 + 0.6}]
    foreach ux $xs {
        # a short finger's strap is too close to its source and drain for a via: up over the ring
        vw N1 metal1 $ux [expr {$cy6 + $gy6 - 0.115}] [expr {$yg6 + 0.2}] 0.23
        v12 N1 $ux $yg6
        v12 OUT [expr {$ux + $sd6}] [expr {$cy6 - 0.5}]
    }
    hw N1 metal2 $yg6 [lindex $xs 0] $xn1 0.30
    v12 N1 $xn1 $yg6
    set x6r [expr {$x6 + 2 * $hx6 * [llength $xs]}]
    hw OUT metal2 [expr {$cy6 - 0.5}] 75.0 [expr {[lindex $xs end] + $sd6 + 0.2}] 0.30
    # VSS: the right ring to the plate between columns 2 and 3
    set xb2 [xband 2]
    mc VSS $x6r [expr {$cy6 - 1.3}]
    hw VSS metal1 [expr {$cy6 - 1.3}] $x6r [expr {$x6r + 0.9}] 0.35
    v12 VSS [expr {$x6r + 0.9}] [expr {$cy6 - 1.3}]
    hw VSS metal2 [expr {$cy6 - 1.3}] [expr {$x6r + 0.9}] $xb2 0.30
    v23 VSS $xb2 [expr {$cy6 - 1.3}]

    # ---- MD: the output diode's 16 units in one row, a dummy at each end; gate = drain = OUT
    set wd [dict get $amp md w]; set ld [dict get $amp md l]
    set SD [mos_geo p $wd $ld]
    set hxd [dict get $SD hx]; set hyd [dict get $SD hy]; set gyd [dict get $SD gy]; set sdd [dict get $SD sd]
    set xd0 40.0
    set cyd 20.0
    set names D
    for {set i 0} {$i < [dict get $amp md units]} {incr i} { lappend names XMD_$i }
    lappend names D
    set xs [mos_row sky130_fd_pr__pfet_01v8 p $wd $ld $xd0 $cyd $names VDD]
    set ygd [expr {$cyd + $hyd + 0.6}]
    foreach nm $names ux $xs {
        if {$nm eq "D"} continue
        vw OUT metal1 $ux [expr {$cyd + $gyd - 0.115}] [expr {$ygd + 0.15}] 0.23
        v12 OUT [expr {$ux + $sdd}] $cyd
    }
    hw OUT metal1 $ygd [expr {[lindex $xs 1] - 0.115}] 75.0 0.30
    v12 OUT 75.0 $ygd
    # OUT: the drains' line on to MOU, and the vertical from XM6 down to the pin
    set xen0 88.0
    set xmou [expr {$xen0 + $hxd}]
    hw OUT metal2 $cyd [expr {[lindex $xs 1] + $sdd - 0.2}] [expr {$xmou + $sdd + 0.2}] 0.30
    vw OUT metal2 75.0 -4.5 [expr {$cy6 - 0.5 + 0.15}] 0.30
    # VDD: the bottom ring down to the VDD rail (metal1)
    set yvdd 10.5
    set xvd [lindex $xs 0]
    mc VDD $xvd [expr {$cyd - $hyd}]
    vw VDD metal1 $xvd $yvdd [expr {$cyd - $hyd}] 0.30

    # ---- enable switches: MOU, MENP (pfet, VDD) over MN1D, MENN (nfet, VSS)
    set sw [dict get $amp sw w]; set sl [dict get $amp sw l]
    set SN [mos_geo n $sw $sl]
    set gyn [dict get $SN gy]; set sdn [dict get $SN sd]; set hyn [dict get $SN hy]
    set cyn 14.0
    lassign [mos_row sky130_fd_pr__pfet_01v8 p $sw $sl $xen0 $cyd {XMOU XMENP} VDD] xu0 xu1
    lassign [mos_row sky130_fd_pr__nfet_01v8 n $sw $sl $xen0 $cyn {XMN1D XMENN} VSS] xn0_ xn1_
    set xenr [expr {$xen0 + 4 * $hxd}]
    v12 OUT [expr {$xu0 + $sdd}] $cyd
    # EN: MENN's top strap straight up to MENP's bottom strap; MOU's bottom strap down to a
    # metal1 line that leaves right, to the EN pin on metal2
    set yen [expr {$cyd - $hyd - 0.56}]
    vw EN metal1 $xu1 [expr {$cyn + $gyn - 0.115}] [expr {$cyd - $gyd + 0.115}] 0.23
    vw EN metal1 $xu0 [expr {$yen - 0.15}] [expr {$cyd - $gyd + 0.115}] 0.23
    hw EN metal1 $yen [expr {$xu0 - 0.115}] 93.5 0.30
    v12 EN 93.5 $yen
    vw EN metal2 93.5 -4.5 $yen 0.30
    # ENB: MENP's and MENN's drains (metal2), MN1D's gate up over its ring
    set xenb [expr {$xu1 + $sdd}]
    v12 ENB $xenb $cyd
    v12 ENB $xenb $cyn
    vw ENB metal2 $xenb $cyn $cyd 0.30
    set yenb [expr {$cyn + $hyn + 0.8}]
    vw ENB metal1 $xn0_ [expr {$cyn + $gyn - 0.115}] [expr {$yenb + 0.2}] 0.23
    v12 ENB $xn0_ $yenb
    hw ENB metal2 $yenb $xn0_ $xenb 0.30
    # N1: MN1D's drain to the N1 vertical, which runs down ring line 6 from the pair
    v12 N1 [expr {$xn0_ + $sdn}] $cyn
    hw N1 metal2 $cyn $xn1 [expr {$xn0_ + $sdn}] 0.30
    v12 N1 $xn1 $cyn
    vw N1 metal1 $xn1 [expr {$cyn - 0.2}] [expr {[lindex $pcy 1] - 0.9 + 0.2}] 0.30
    # VDD: the pfet ring's right side to the rail; VSS: the nfet ring's right side to the plate
    set yvt [expr {$cyd + 0.6}]
    mc VDD $xenr $yvt
    hw VDD metal1 $yvt $xenr 92.5 0.35
    v12 VDD 92.5 $yvt
    vw VDD metal2 92.5 $yvdd $yvt 0.30
    v12 VDD 92.5 $yvdd
    set yvs [expr {$cyn - 0.5}]
    mc VSS $xenr $yvs
    hw VSS metal1 $yvs $xenr $xb2 0.35
    v123 VSS $xb2 $yvs

    # ---- tail XMT: pfet W 2 / L 2, gate VBP, drain NT, source and body VDD
    set wt [dict get $amp tail w]; set lt [dict get $amp tail l]
    set ST [mos_geo p $wt $lt]
    set hyt [dict get $ST hy]; set gyt [dict get $ST gy]; set sdt [dict get $ST sd]
    set xt 121.0
    set cyt 6.0
    mos_row sky130_fd_pr__pfet_01v8 p $wt $lt [expr {$xt - [dict get $ST hx]}] $cyt {XMT} VDD
    v12 VBP $xt [expr {$cyt - $gyt}]
    vw VBP metal2 $xt -4.5 [expr {$cyt - $gyt}] 0.30
    v12 NT [expr {$xt + $sdt}] $cyt
    set xnt 124.2
    hw NT metal2 $cyt [expr {$xt + $sdt}] $xnt 0.30
    vw NT metal2 $xnt [expr {$cyt - 0.15}] [expr {$py0 - 1.2}] 0.30
    v12 NT $xnt [expr {$py0 - 1.2}]
    vw NT metal1 $xnt [expr {$py0 - 1.2}] $py0 0.30
    mc NT $xnt $py0
    mc VDD $xt [expr {$cyt + $hyt}]
    vw VDD metal1 $xt [expr {$cyt + $hyt}] $yvdd 0.30
    # the VDD rail (metal1) and its pin line
    hw VDD metal1 $yvdd [expr {$xvd - 0.15}] [expr {$xt + 0.15}] 0.50
    v12 VDD 100.0 $yvdd
    vw VDD metal2 100.0 -4.5 $yvdd 0.30

    # ---- MIM straps, joins and landings
    set ych -2.0
    # CIN (column 0, row 0) down to the RI end's line
    strap 0 0 $x_inf [expr {$ych - 0.25}]
    v34 INF $x_inf $ych
    v23 INF $x_inf $ych
    vw INF metal2 $x_inf $ych $y_inf 0.30
    # CC: columns 1 and 2 down to a metal4 join that ends over the RC end's line; column 0's
    # two tiles up and across to column 1 above the array
    lassign [tile_c 1 0] c1x
    lassign [tile_c 2 0] c2x
    lassign [tile_c 0 0] c0x
    strap 1 0 $c1x $ych
    strap 2 0 $c2x $ych
    hw NC metal4 $ych [expr {$x_nc - 0.25}] [expr {$c2x + 0.5}] 0.60
    v34 NC $x_nc $ych
    v23 NC $x_nc $ych
    vw NC metal2 $x_nc $ych $y_nc 0.30
    set yup [expr {$arr_h + 2.0}]
    strap 0 2 $c0x $yup
    strap 1 2 $c1x $yup
    hw NC metal4 $yup [expr {$c0x - 0.5}] [expr {$c1x + 0.5}] 1.0
    # CI: columns 3 and 4 down to a metal4 join; the INP landing on it
    lassign [tile_c 3 0] c3x
    lassign [tile_c 4 0] c4x
    strap 3 0 $c3x $ych
    strap 4 0 $c4x $ych
    hw INP metal4 $ych [expr {$c3x - 0.5}] [expr {$c4x + 0.5}] 0.60
    v34 INP 126.5 $ych
    v23 INP 126.5 $ych

    # ---- INN down to its pin
    vw INN metal2 $x_inn -4.5 $y_inn 0.30

    # ---- pins: metal3 pads on the metal2 lines below the array; VSS a stub of the plate;
    # INP on the CI join (metal4)
    set ypin -4.5
    foreach {n x} [list INN $x_inn OUT 75.0 EN 93.5 VDD 100.0 VBP $xt] {
        v23 $n $x $ypin
        sq $n metal3 $x $ypin 1.0
    }
    rect VSS metal3 9.5 -5.0 10.5 0.0
    return [dict create pins [list VDD {100.0 -4.5 metal3} VSS {10.0 -4.5 metal3} \
        EN {93.5 -4.5 metal3} INP [list [expr {$c4x - 4.0}] $ych metal4] INN [list $x_inn -4.5 metal3] \
        OUT {75.0 -4.5 metal3} VBP [list $xt -4.5 metal3]] \
        labels [list N0 [list [lindex $ring_line 5] [expr {$mcy + 0.9}] metal2] \
                     N1 [list 50.0 [expr {$mcy - 0.9}] metal2] NT [list $xnt 30.0 metal2] \
                     INF [list $x_inf 30.0 metal2] NC [list $x_nc 2.0 metal2] \
                     ENB [list $xenb [expr {($cyn + $cyd) / 2.0}] metal2]]]
}

# ---------------------------------------------------------------- the check
# Same-layer shapes of different nets: at least the layer's spacing apart (li 0.17, metal1
# and metal2 0.14, metal3 and metal4 0.3; cuts are inside their metals). Metal3 of a net other
# than VSS keeps 1.34 um from every capm (capm.11 in Magic's rules; capm.2b_a in the deck's).
proc check_shapes {} {
    set space {locali 0.17 metal1 0.14 metal2 0.14 metal3 0.30 metal4 0.30}
    dict for {layer s} $space {
        if {![dict exists $::shapes $layer]} continue
        set L [dict get $::shapes $layer]
        set n [llength $L]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $L $i] na ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $L $j] nb bx1 by1 bx2 by2
                if {$na eq $nb} continue
                set gx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
                set gy [expr {max($by1 - $ay2, $ay1 - $by2)}]
                if {max($gx, $gy) < $s - 1e-6} {
                    error "$layer: $na ($ax1 $ay1 $ax2 $ay2) and $nb ($bx1 $by1 $bx2 $by2) closer than $s"
                }
            }
        }
    }
    foreach sh [dict get $::shapes metal3] {
        lassign $sh na x1 y1 x2 y2
        if {$na eq "VSS"} continue
        foreach c $::capms {
            lassign $c cx1 cy1 cx2 cy2
            set gx [expr {max($cx1 - $x2, $x1 - $cx2)}]
            set gy [expr {max($cy1 - $y2, $y1 - $cy2)}]
            if {max($gx, $gy) < 1.34} { error "metal3 of $na at ($x1 $y1) within 1.34 um of capm" }
        }
    }
}

# ---------------------------------------------------------------- top cell
drc off
units microns
load lakra_amp
set dry 1
draw
check_shapes
set dry 0
set out [draw]

# ports in the schematic's order, each labelled on its metal; inner nets labelled too
foreach {n at} [dict get $out pins] {
    lassign $at x y layer
    box values [g [expr {$x - 0.25}]] [g [expr {$y - 0.25}]] [g [expr {$x + 0.25}]] [g [expr {$y + 0.25}]]
    label $n c $layer
    port make
}
foreach {n at} [dict get $out labels] {
    lassign $at x y layer
    box values [g [expr {$x - 0.1}]] [g [expr {$y - 0.1}]] [g [expr {$x + 0.1}]] [g [expr {$y + 0.1}]]
    label $n c $layer
}

# ---------------------------------------------------------------- output
lassign [leaf_size] W H
puts [format "lakra_amp: %.2f x %.2f um (%.0f um2); MIM array %d x %d tiles, devices under it" \
    $W $H [expr {$W * $H}] $ncol $nrow]
write_leaf lakra_amp
