# lakra_cmp: the comparator (spice/lakra_cmp.spice), drawn from the kit's device generators
# with explicit coordinates; no router.
#
# Run from the project's root (make layout-lakra_cmp):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/lakra_cmp.tcl
# Writes build/layout/lakra_cmp.gds.
#
# Floorplan: six columns on y = 0, left to right, a channel of buses below.
#   S1:    the input pair, two stacks of ten pfet_01v8_lvt units (W 4 / L 1) in one n-well net
#          (CS1): stack a bottom to top D P N N P P N N P D, stack b D N P P N N P P N D (P on
#          INP, N on INN, D a dummy with all terminals on CS1). Each stack has both sides'
#          centroids at its middle, and the two stacks cancel the gradient across them, so the
#          pair is common-centroid. Stack b sits 1.16 um above a so that the metal1 rows of the
#          two stacks, which meet on the tracks between them, never share a height. Between
#          the stacks INP | VSS | A1 | VSS | B1 | VSS | INN, the VSS lines shields. R1 (the
#          pair's res_high_po loads, one array D R1P D D R1N D) sits above, its segments on the
#          A1 and B1 tracks.
#   S2, S3: the second and third pairs (pfet_01v8_lvt, bodies on VDD), two stacks P N N P ...
#          with a dummy at each end, S3 1.16 um above S2; A2, CS3, B2 between them.
#   R2/R3: one res_high_po array D R2P R3N D R3P R2N D (both pairs' loads about the centre).
#   Misc:  bottom to top, the SC pair MCG MCE (its own well, CSC; no dummies, for E's length);
#          MED; M9, MNE and the mirror's diode MNG; MENN; MNO; MPO, MFU, MENP and F's load XTL
#          (VDD well). E and G are short metal2 lines on the stack's right, alone there, 0.5 um
#          outside the small units' rings; F, ENB and OUT short metal3 tracks, F and ENB on the
#          left (M9, MFU, MENN, MENP and XTL mirrored), so no F wire comes near E.
#   Tails: the 20 tail units (pfet_01v8 W 2 / L 2, gate VBP, source VDD), one stack, a dummy at
#          each end: SC's 4, S3's 4, S2's 4, S1's 8, bottom to top.
# Each stage's two outputs run with a quiet line between them (a common source, VDD or a VSS
# shield), on the tracks and in the channel's row order, and no stage's input beside its own
# output; the tracks that carry the pairs' signals are 1.2 um apart. On the first cut these
# couplings tripled the delay.
# Devices: every unit its own generator instance with its guard ring (the ring is the body:
# n-tap on the well's net, p-tap on VSS); units of one size in a stack share rings. A unit's
# source goes to the ring in li where the source is the body; otherwise its source, drain and
# gate leave on metal1 stubs (drain and source at the unit's centre height, the gate from its
# upper poly strap) to a vertical metal3 track of their net beside the stack, through a
# via stack (E and G: via1 to metal2). A net on more than one track has a metal4 bus in the channel below y = 0, and its
# tracks drop to it; a net on one track only (E, G, F, ENB, and the ports INP, INN, EN, OUT)
# has no bus. Digital nets (EN, ENB, F, OUT) are only in the misc column: no bus of theirs runs
# under another column, and INP and INN, between S1's stacks, meet no digital line.
# Ports: VDD, VSS and VBP are labelled on their buses' left ends; INP, INN, EN and OUT on their
# tracks, carried down to the cell's lower edge.
#
# The sizes below are today's spice/lakra_cmp.spice. The script checks that no two nets'
# metal3 tracks or metal1 shapes come too close, and stops with an error if they do.

# ---------------------------------------------------------------- sizes (um)
set P1 {type plvt w 4 l 1}       ;# S1 finger
set P2 {type plvt w 4 l 0.5}     ;# S2 finger
set P3 {type plvt w 4 l 0.35}    ;# S3 finger
set PT {type p w 2 l 2}          ;# bias unit: tails and XTL
set PC {type p w 1 l 0.35}       ;# SC pair
set PO {type p w 1 l 0.35}       ;# MPO
set PE {type p w 0.42 l 0.5}     ;# MFU, MENP
set NM {type n w 0.42 l 0.35}    ;# MNG, MNE, M9
set NO {type n w 0.5 l 0.35}     ;# MNO
set NE {type n w 0.42 l 0.5}     ;# MED, MENN
set R1L 50.0
set R23L 130.0

# ---------------------------------------------------------------- geometry helpers (um)
# All coordinates are rounded to the 5 nm grid.
# g, place and the plain rect, sq, hwire, vwire: layout/leaf.tcl (shared by the leaves)
source layout/leaf.tcl
# Metal1 that carries a net is registered with it ({net x1 y1 x2 y2}) and checked at the end:
# shapes of two nets keep 0.14 um apart (m1.2).
set m1 {}
proc m1box {net x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    lappend ::m1 [list $net $x1 $y1 $x2 $y2]
}
proc m1h {net y x1 x2 w} {
    set h [expr {$w / 2.0}]
    hwire metal1 $y $x1 $x2 $w
    m1box $net $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc m1v {net x y1 y2 w} {
    set h [expr {$w / 2.0}]
    vwire metal1 $x $y1 $y2 $w
    m1box $net [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
# Contacts: metals first, the cut last (painting a metal over a cut would erase it).
proc mcon_at {net x y} { sq metal1 $x $y 0.35; sq mcon $x $y 0.17; m1box $net [expr {$x - 0.175}] [expr {$y - 0.175}] [expr {$x + 0.175}] [expr {$y + 0.175}] }
proc via123 {x y} {
    sq metal1 $x $y 0.40; sq metal2 $x $y 0.40; sq metal3 $x $y 0.50
    sq via1 $x $y 0.28; sq via2 $x $y 0.28
}
proc via34 {x y} { sq metal3 $x $y 0.50; sq metal4 $x $y 0.50; sq via3 $x $y 0.32 }

# Track points: a via stack at (x, y) that joins a metal1 stub to net's metal3 track at x.
# The tracks are drawn at the end, from these points.
# E and G (the high-gain node and the mirror's diode) run on metal2 lines of their own (0.2
# wide, via1 only): thinner than a metal3 track, so less coupling, and no via stack.
set pts {}
set m2nets {E G}
proc via12 {x y} { sq metal1 $x $y 0.40; sq metal2 $x $y 0.40; sq via1 $x $y 0.28 }
proc pt {net x y} {
    if {[lsearch $::m2nets $net] >= 0} { via12 $x $y } else { via123 $x $y }
    m1box $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lappend ::pts [list $net [g $x] [g $y]]
}
# A shield: a metal3 line of net (VSS) at x from y1 to y2 with no via on its way, joined to
# the net's bus like a track.
proc shield {net x y1 y2} {
    lappend ::pts [list $net [g $x] [g $y1]] [list $net [g $x] [g $y2]]
}

# ---------------------------------------------------------------- MOS units
# The generator's single-finger MOS (guard ring on, li and metal1 on the contacts), about its
# origin: the ring (li, 0.17 wide) has its centre line on the FIXED_BBOX, hx = L/2 + 0.715 to
# the side and hy = W/2 + 0.83 (pfet) or W/2 + 0.785 (nfet) above and below; source/drain
# metal1 strips (0.23 wide, W high) at +-(L/2 + 0.145); the gate's poly straps (li and
# metal1, 0.23 high, L - 0.04 wide) centred gy = W/2 + 0.32 (pfet) or W/2 + 0.275 (nfet)
# above and below.
proc dev {d} {
    set w [dict get $d w]
    set l [dict get $d l]
    set t [dict get $d type]
    set gen [dict get {plvt sky130_fd_pr__pfet_01v8_lvt p sky130_fd_pr__pfet_01v8 n sky130_fd_pr__nfet_01v8} $t]
    set dy [expr {$t eq "n" ? 0.785 : 0.83}]
    set dg [expr {$t eq "n" ? 0.275 : 0.32}]
    return [dict create gen $gen w $w l $l hx [expr {$l / 2.0 + 0.715}] \
        hy [expr {$w / 2.0 + $dy}] gy [expr {$w / 2.0 + $dg}] sdx [expr {$l / 2.0 + 0.145}]]
}

# A stack of MOS units centred on x = mx, from y = ybase (its lowest ring centre line) up.
# items: {name size gate drain source ?m?} for a unit (name D: a dummy, all terminals on the
# ring; m: this unit mirrored against the stack's flip), or {gap G}: a new ring G um above the last (G 0.5 keeps two rings of one net apart;
# 2.0 two wells or a well and a p-tap). Units of one size abut and share ring edges.
# ring: the body net. flip 0: drains on the right strip, sources on the left; flip 1 the
# mirror. trk: net -> track x. Each ring is tied, at its lower corner on the side of ring's
# track, to that track. Returns the top ring's y.
proc stack {name items mx ybase ring flip trk} {
    set y $ybase
    set prev ""
    set newring 1
    set k 0
    foreach it $items {
        if {[lindex $it 0] eq "gap"} {
            set y [expr {$y + [lindex $it 1]}]
            set newring 1
            set prev ""
            continue
        }
        lassign $it uname size gnet dnet snet mirror
        set uflip [expr {$mirror eq "m" ? !$flip : $flip}]
        set d [dev $size]
        foreach v {gen w l hx hy gy sdx} { set $v [dict get $d $v] }
        if {$prev ne "" && $prev ne $size} {
            error "$name: units of different sizes need a gap between them"
        }
        if {$newring} {
            # tie this ring to the body's track
            set tx [dict get $trk $ring]
            set rx [expr {$tx < $mx ? $mx - $hx : $mx + $hx}]
            mcon_at $ring $rx $y
            m1h $ring $y $rx $tx 0.35
            pt $ring $tx $y
            set newring 0
        }
        set prev $size
        set cy [expr {$y + $hy}]
        set p [sky130::${gen}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf 1
        place $gen X${name}_${k}_$uname $p $mx $cy [list [expr {-$hx}] [expr {-$hy}] $hx $hy]
        set sl [expr {$uflip ? $mx + $sdx : $mx - $sdx}]
        set dl [expr {$uflip ? $mx - $sdx : $mx + $sdx}]
        set rs [expr {$uflip ? $mx + $hx : $mx - $hx}]
        set rd [expr {$uflip ? $mx - $hx : $mx + $hx}]
        set ws [expr {min(0.6, $w)}]
        if {$uname eq "D"} {
            set gnet $ring; set dnet $ring; set snet $ring
            # drain to the ring and gate to the upper ring, in li
            hwire locali $cy $rd $dl $ws
            vwire locali $mx [expr {$cy + $gy}] [expr {$cy + $hy}] [expr {$l - 0.04}]
        }
        # the unit's own metal1 (strips and straps), for the spacing check
        m1box $snet [expr {$sl - 0.115}] [expr {$cy - $w / 2.0}] [expr {$sl + 0.115}] [expr {$cy + $w / 2.0}]
        m1box $dnet [expr {$dl - 0.115}] [expr {$cy - $w / 2.0}] [expr {$dl + 0.115}] [expr {$cy + $w / 2.0}]
        # the straps of a short gate are under metal1's minimum area (0.083 um2): widened to
        # 0.5 um, below and above the strips' ends (0.16 um clear at least)
        set hs [expr {max($l / 2.0 - 0.02, 0.25)}]
        foreach s {1 -1} {
            rect metal1 [expr {$mx - $hs}] [expr {$cy + $s * $gy - 0.115}] \
                        [expr {$mx + $hs}] [expr {$cy + $s * $gy + 0.115}]
            m1box $gnet [expr {$mx - $hs}] [expr {$cy + $s * $gy - 0.115}] \
                        [expr {$mx + $hs}] [expr {$cy + $s * $gy + 0.115}]
        }
        if {$snet eq $ring} {
            hwire locali $cy $rs $sl $ws
        } else {
            set tx [dict get $trk $snet]
            if {($tx - $mx) * ($sl - $mx) <= 0} { error "$name: $uname's source track on the drain side" }
            m1h $snet $cy $sl $tx 0.26
            pt $snet $tx $cy
        }
        if {$uname ne "D"} {
            set tx [dict get $trk $dnet]
            if {($tx - $mx) * ($dl - $mx) <= 0} { error "$name: $uname's drain track on the source side" }
            m1h $dnet $cy $dl $tx 0.26
            pt $dnet $tx $cy
            set tx [dict get $trk $gnet]
            set yg [expr {$cy + $gy}]
            if {abs($tx - $mx) > 0.01} { m1h $gnet $yg $mx $tx 0.23 }
            pt $gnet $tx $yg
        }
        set y [expr {$cy + $hy}]
        incr k
    }
    return $y
}

# ---------------------------------------------------------------- resistor arrays
# One generator array of res_high_po_0p35 segments of length l, lower left at (xleft, ybase);
# segs: the net at each segment's lower end, left to right, D for a dummy. Every segment's
# upper end is VSS: an li strap up to the upper ring (the p-tap, on VSS); a dummy's lower end
# likewise to the lower ring. The generator's geometry: segments at pitch 0.83 about the cell's
# centre; a body of l - 0.16 between the end contacts (2.16 long, metal1 pad over each); the
# ring (li, 0.17) 0.48 beyond the outer segments and the end contacts, its centre line on the
# FIXED_BBOX. Returns {segment xs, lower pad y, ring box}.
proc res_array {inst l segs xleft ybase} {
    set nx [llength $segs]
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $l
    dict set p nx $nx
    set pitch 0.83
    set hb [expr {($l - 0.16) / 2.0}]
    set hw [expr {($nx - 1) * $pitch / 2.0 + 0.175 + 0.565}]
    set hh [expr {$hb + 2.16 + 0.565}]
    set cx [expr {$xleft + $hw}]
    set cy [expr {$ybase + $hh}]
    place sky130_fd_pr__res_high_po_0p35 $inst $p $cx $cy [list [expr {-$hw}] [expr {-$hh}] $hw $hh]
    set ytop [expr {$cy + $hb + 1.08}]
    set ybot [expr {$cy - $hb - 1.08}]
    set xs {}
    for {set k 0} {$k < $nx} {incr k} {
        set sx [expr {$cx + ($k - ($nx - 1) / 2.0) * $pitch}]
        lappend xs $sx
        vwire locali $sx $ytop [expr {$cy + $hh}] 0.35
        m1box VSS [expr {$sx - 0.125}] [expr {$ytop - 1.05}] [expr {$sx + 0.125}] [expr {$ytop + 1.05}]
        set n [lindex $segs $k]
        if {$n eq "D"} {
            vwire locali $sx $ybot [expr {$cy - $hh}] 0.35
            m1box VSS [expr {$sx - 0.125}] [expr {$ybot - 1.05}] [expr {$sx + 0.125}] [expr {$ybot + 1.05}]
        } else {
            m1box $n [expr {$sx - 0.125}] [expr {$ybot - 1.05}] [expr {$sx + 0.125}] [expr {$ybot + 1.05}]
            pt $n $sx $ybot
        }
    }
    return [list $xs $ybot [list [expr {$cx - $hw}] [expr {$cy - $hh}] [expr {$cx + $hw}] [expr {$cy + $hh}]]]
}

# Column layout: tracks at 0.8 um pitch, the first 1.0 um outside the widest ring; a column's
# edge 0.25 um beyond its outer track. Returns {mx, left track xs, right track xs, right edge}.
proc column_x {xleft hx nl nr} {
    set mx [expr {$xleft + 0.25 + 0.8 * max($nl - 1, 0) + 1.0 + $hx}]
    set lx {}
    for {set i 0} {$i < $nl} {incr i} { lappend lx [expr {$mx - $hx - 1.0 - 0.8 * $i}] }
    set rx {}
    for {set i 0} {$i < $nr} {incr i} { lappend rx [expr {$mx + $hx + 1.0 + 0.8 * $i}] }
    return [list $mx $lx $rx [expr {$mx + $hx + 1.0 + 0.8 * max($nr - 1, 0) + 0.25}]]
}
proc tracks {nets xs} {
    set t [dict create]
    foreach n $nets x $xs { dict set t $n $x }
    return $t
}

# ---------------------------------------------------------------- top cell
drc off
units microns
load lakra_cmp
set colgap 0.5
set y0 0.0

# ---- S1 and R1
set d1 [dev $P1]
set hx1 [dict get $d1 hx]
set x 0.0
set xvss1 [expr {$x + 0.25}]
set mxa [expr {$xvss1 + 1.0 + $hx1}]
# between the stacks: INP | VSS | A1 | VSS | B1 | VSS | INN at 1.2 um pitch, the VSS lines
# shields (A1 and B1 three R1 segments apart)
set xinp [expr {$mxa + $hx1 + 1.0}]
set xa1 [expr {$xinp + 2.4}]
set xb1 [expr {$xa1 + 3 * 0.83}]
set xinn [expr {$xb1 + 2.4}]
set mxb [expr {$xinn + 1.0 + $hx1}]
set xcs1 [expr {$mxb + $hx1 + 1.0}]
set t1 [tracks {INP A1 B1 INN CS1 VSS} [list $xinp $xa1 $xb1 $xinn $xcs1 $xvss1]]
set sa {}
set sb {}
foreach u {D P N N P P N N P D} v {D N P P N N P P N D} {
    foreach {lst w} [list sa $u sb $v] {
        if {$w eq "D"} {
            lappend $lst [list D $P1 CS1 CS1 CS1]
        } elseif {$w eq "P"} {
            lappend $lst [list M1P $P1 INP A1 CS1]
        } else {
            lappend $lst [list M1N $P1 INN B1 CS1]
        }
    }
}
# stack a's ring ties to CS1 on the right; b's on the right too (its track); b 1.16 um higher
set ta [dict merge $t1 [dict create CS1 $xcs1]]
set ytop_a [stack S1a $sa $mxa $y0 CS1 0 $ta]
set ytop_b [stack S1b $sb $mxb [expr {$y0 + 1.16}] CS1 1 $t1]
set ytop_s1 [expr {max($ytop_a, $ytop_b)}]
# R1 above, its segments on the A1 and B1 tracks
set r1x [expr {($xa1 + $xb1) / 2.0 - 2.5 * 0.83 - 0.175 - 0.565}]
set yr1 [expr {$ytop_s1 + 2.0}]
lassign [res_array XR1 $R1L {D A1 D D B1 D} $r1x $yr1] r1xs r1yb r1box
if {abs([lindex $r1xs 1] - $xa1) > 0.003 || abs([lindex $r1xs 4] - $xb1) > 0.003} {
    error "R1: segments off the A1/B1 tracks"
}
# R1's ring to VSS, on the left
lassign $r1box rl rb rr rt
mcon_at VSS $rl $rb
m1h VSS $rb $rl $xvss1 0.35
pt VSS $xvss1 $rb
set ytop1 $rt
# the shields, from the channel to S1's top
foreach x [list [expr {$xinp + 1.2}] [expr {($xa1 + $xb1) / 2.0}] [expr {$xinn - 1.2}]] {
    shield VSS $x $y0 $ytop_s1
}
set xr [expr {$xcs1 + 0.25}]

# ---- S2 and S3: two stacks with the A2/B2 tracks between them (S2's drains, S3's gates),
# CS3 between A2 and B2; S3 1.16 um above S2 so that their metal1 rows never share a height
# (as S1's stacks). Each stage's two outputs with a quiet line between them (a common source or
# VDD), and no stage's input beside its own output.
set d2 [dev $P2]
set d3 [dev $P3]
set hx2 [dict get $d2 hx]
set hx3 [dict get $d3 hx]
set xl2 [expr {$xr + $colgap}]
set dp 1.2 ;# pitch of the tracks that carry the pairs' signals
set mx2 [expr {$xl2 + 0.25 + 3 * $dp + 1.0 + $hx2}]
set xa2 [expr {$mx2 + $hx2 + 1.0}]
set mx3 [expr {$xa2 + 2 * $dp + 1.0 + $hx3}]
set xa3 [expr {$mx3 + $hx3 + 1.0}]
set t2 [tracks {CS2 A1 VDD B1 A2 CS3 B2} [list [expr {$mx2 - $hx2 - 1.0}] [expr {$mx2 - $hx2 - 1.0 - $dp}] \
    [expr {$mx2 - $hx2 - 1.0 - 2 * $dp}] [expr {$mx2 - $hx2 - 1.0 - 3 * $dp}] \
    $xa2 [expr {$xa2 + $dp}] [expr {$xa2 + 2 * $dp}]]]
set t3 [dict merge $t2 [tracks {A3 VDD B3} [list $xa3 [expr {$xa3 + $dp}] [expr {$xa3 + 2 * $dp}]]]]
set xr [expr {$xa3 + 2 * $dp + 0.25}]
set i2 [list [list D $P2 VDD VDD VDD]]
foreach u {P N N P P N N P} {
    if {$u eq "P"} { lappend i2 [list M2P $P2 A1 A2 CS2] } else { lappend i2 [list M2N $P2 B1 B2 CS2] }
}
lappend i2 [list D $P2 VDD VDD VDD]
set ytop2 [stack S2 $i2 $mx2 $y0 VDD 0 $t2]
set i3 [list [list D $P3 VDD VDD VDD]]
foreach u {P N N P} {
    if {$u eq "P"} { lappend i3 [list M3P $P3 A2 A3 CS3] } else { lappend i3 [list M3N $P3 B2 B3 CS3] }
}
lappend i3 [list D $P3 VDD VDD VDD]
set ytop3 [stack S3 $i3 $mx3 [expr {$y0 + 1.16}] VDD 0 $t3]

# ---- R2/R3
set xr23 [expr {$xr + $colgap + 0.5}]
lassign [res_array XR23 $R23L {D A2 B3 D A3 B2 D} $xr23 $y0] r23xs r23yb r23box
lassign $r23box rl rb rr rt
# ring to VSS: straight down from its lower left corner
mcon_at VSS $rl $rb
m1v VSS $rl $rb [expr {$rb - 1.0}] 0.35
pt VSS $rl [expr {$rb - 1.0}]
set ytop4 $rt
set xr [expr {$rr + 0.085}]

# ---- misc, bottom to top: the SC pair (its own well, CSC), the NMOS stage and off-state
# NMOS, the inverter, the off-state PMOS and F's load (VDD well). E's capacitance sets the
# delay (about 1 ns a fF), G's and F's less: their tracks sit 0.5 um outside the small units'
# rings, not outside F's load (the column's widest unit), and the SC pair has no dummies (two
# units, each with one neighbour and the ring), so MCE is 2 um of well spacing from MED, M9
# and MNE. E alone on the right, G 2 um beyond it; F and ENB on the left (M9, MFU, MENN, MENP
# and XTL drawn mirrored, drains left), so no F line comes near E (E to F is M9's Miller
# capacitance). Two left tracks are shared by spans that never meet: the nearest, A3 below
# (the SC gates) and F above; the third, B3 below and ENB above, so that CSC's track, empty
# above the SC pair, keeps ENB 1.6 um from F. Then EN, VBP, VSS and VDD.
set dm [dev $PT]
set hxm [dict get $dm hx]
set hxs [dict get [dev $PC] hx]
set ds [expr {$hxs + 0.5}] ;# the nearest tracks from the column's centre
set nl 7                   ;# left track positions: A3/F, CSC, B3/ENB, EN, VBP, VSS, VDD
set mx5 [expr {$xr + $colgap + 0.5 + 0.25 + 0.8 * ($nl - 1) + $ds}]
set lx5 {}
for {set i 0} {$i < $nl} {incr i} { lappend lx5 [expr {$mx5 - $ds - 0.8 * $i}] }
set xe [expr {$mx5 + $ds}]
set t5 [tracks {A3 F CSC B3 ENB EN VBP VSS VDD E G OUT} [concat [lrange $lx5 0 0] [lrange $lx5 0 0] \
    [lrange $lx5 1 1] [lrange $lx5 2 2] [lrange $lx5 2 end] [list $xe [expr {$xe + 2.0}] [expr {$xe + 2.8}]]]]
set xr [expr {$xe + 2.8 + 0.25}]
set ic [list [list MCG $PC B3 G CSC] [list MCE $PC A3 E CSC]]
set y [stack SC $ic $mx5 $y0 CSC 0 $t5]
set in [list [list MED $NE ENB E VSS] {gap 0.5} [list M9 $NM E F VSS m] [list MNE $NM G E VSS] \
    [list MNG $NM G G VSS] {gap 0.5} [list MENN $NE EN ENB VSS m] {gap 0.5} [list MNO $NO F OUT VSS]]
set y [stack MN $in $mx5 [expr {$y + 2.0}] VSS 0 $t5]
set ip [list [list MPO $PO F OUT VDD] {gap 0.5} [list MFU $PE EN F VDD m] [list MENP $PE EN ENB VDD m] \
    {gap 0.5} [list XTL $PT VBP F VDD m]]
set ytop5 [stack MP $ip $mx5 [expr {$y + 2.0}] VDD 0 $t5]

# ---- tails: VDD on the left, VBP over the gates, drains on the right
set dt [dev $PT]
lassign [column_x [expr {$xr + $colgap}] [dict get $dt hx] 1 4] mxt lxt rxt xr
set tt [tracks {VDD CS1 CS2 CS3 CSC} [concat $lxt $rxt]]
dict set tt VBP $mxt
set it [list [list D $PT VBP VBP VDD]]
foreach {n c} {CSC 4 CS3 4 CS2 4 CS1 8} {
    for {set i 0} {$i < $c} {incr i} { lappend it [list MT $PT VBP $n VDD] }
}
lappend it [list D $PT VBP VBP VDD]
set ytop6 [stack T $it $mxt $y0 VDD 0 $tt]
set xright $xr

# ---------------------------------------------------------------- metal1 check
set n1 [llength $m1]
for {set i 0} {$i < $n1} {incr i} {
    lassign [lindex $m1 $i] na ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < $n1} {incr j} {
        lassign [lindex $m1 $j] nb bx1 by1 bx2 by2
        if {$na eq $nb} continue
        if {$bx1 < $ax2 + 0.139 && $ax1 < $bx2 + 0.139 && $by1 < $ay2 + 0.139 && $ay1 < $by2 + 0.139} {
            error "metal1 of $na ($ax1 $ay1 $ax2 $ay2) and $nb ($bx1 $by1 $bx2 $by2) closer than 0.14 um"
        }
    }
}

# ---------------------------------------------------------------- tracks, buses, ports
# Tracks: one metal3 line (0.3 wide; via pads 0.5) a net and x, over its points. A net on more than one x has
# a metal4 bus (0.6 wide, rows at 1.0 um pitch from y = -2.0 down); its tracks drop to it.
# Ports without a bus (INP INN EN OUT) carry
# their track to the lower edge.
set ports {VDD VSS EN INP INN OUT VBP}
set tr [dict create]
foreach p $pts {
    lassign $p n x y
    set k [list $n $x]
    if {[dict exists $tr $k]} {
        lassign [dict get $tr $k] a b
        dict set tr $k [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
    } else {
        dict set tr $k [list $y $y]
    }
}
# two points of one track closer than a pad and its spacing (a diode's gate and drain): the
# metal1 and metal2 pads joined
foreach k [dict keys $tr] {
    lassign $k n x
    set ys [lsort -real -unique [lmap p $pts {
        if {[lindex $p 0] ne $n || [lindex $p 1] != $x} continue
        lindex $p 2
    }]]
    for {set i 1} {$i < [llength $ys]} {incr i} {
        set ya [lindex $ys [expr {$i - 1}]]
        set yb [lindex $ys $i]
        if {$yb - $ya < 0.55} {
            foreach layer {metal1 metal2} { vwire $layer $x $ya $yb 0.40 }
        }
    }
}
set xs [dict create]
dict for {k v} $tr {
    lassign $k n x
    dict lappend xs $n $x
}
set bused {}
dict for {n l} $xs { if {[llength $l] > 1} { lappend bused $n } }
# Rows, top down, in this order, so that no stage's two outputs (nor a stage's input and its
# output) run on neighbouring rows over the same span: a bus takes the first row, at or below
# the previous bus's, that its span fits (1 um clear of the row's other buses).
set order {VDD A1 CS2 B1 CS3 A2 VBP B2 VSS A3 CSC B3 CS1}
foreach n $bused {
    if {[lsearch $order $n] < 0} { error "bus $n has no place in the channel's order" }
}
set rows {}
set r0 0
set busy [dict create]
foreach n $order {
    if {[lsearch $bused $n] < 0} continue
    set l [lsort -real [dict get $xs $n]]
    set a [expr {[lindex $l 0] - 0.3}]
    set b [expr {[lindex $l end] + 0.3}]
    set r -1
    for {set i $r0} {$i < [llength $rows]} {incr i} {
        set fits 1
        foreach sp [lindex $rows $i] {
            lassign $sp sa sb
            if {$a < $sb + 1.0 && $sa < $b + 1.0} { set fits 0; break }
        }
        if {$fits} { set r $i; break }
    }
    if {$r < 0} { set r [llength $rows]; lappend rows {} }
    lset rows $r [concat [lindex $rows $r] [list [list $a $b]]]
    set r0 $r
    dict set busy $n [list [expr {-2.0 - 1.0 * $r}] $a $b]
}
set rowend $rows
set ybottom [expr {-2.0 - 1.0 * [llength $rowend] - 0.2}]
# the tracks' spans, then the clash check: lines of two nets 0.8 um apart (via pads 0.5 wide,
# 0.3 spacing) wherever their spans overlap
set lines {}
dict for {k v} $tr {
    lassign $k n x
    lassign $v a b
    set a [expr {$a - 0.25}]
    if {[dict exists $busy $n]} {
        set a [expr {[lindex [dict get $busy $n] 0] - 0.25}]
    } elseif {[lsearch $ports $n] >= 0} {
        set a $ybottom
    }
    lappend lines [list $n $x $a [expr {$b + 0.25}]]
}
set nl [llength $lines]
for {set i 0} {$i < $nl} {incr i} {
    lassign [lindex $lines $i] na xa a1 a2
    for {set j [expr {$i + 1}]} {$j < $nl} {incr j} {
        lassign [lindex $lines $j] nb xb b1 b2
        if {$na eq $nb} continue
        if {abs($xa - $xb) < 0.799 && $b1 < $a2 + 0.3 && $a1 < $b2 + 0.3} {
            error "metal3 tracks $na at x $xa and $nb at x $xb too close"
        }
    }
}
foreach l $lines {
    lassign $l n x a b
    if {[lsearch $m2nets $n] >= 0} {
        vwire metal2 $x [expr {$a + 0.05}] [expr {$b - 0.05}] 0.20
        continue
    }
    vwire metal3 $x $a $b 0.30
    if {[dict exists $busy $n]} { via34 $x [lindex [dict get $busy $n] 0] }
}
dict for {n v} $busy {
    lassign $v by a b
    hwire metal4 $by $a $b 0.60
}
# labels: ports in the schematic's order, then the inner nets (for probes)
foreach n $ports {
    if {[dict exists $busy $n]} {
        lassign [dict get $busy $n] by a b
        box values [g $a] [g [expr {$by - 0.3}]] [g [expr {$a + 0.6}]] [g [expr {$by + 0.3}]]
        label $n c metal4
    } else {
        set x [lindex [dict get $xs $n] 0]
        box values [g [expr {$x - 0.25}]] [g $ybottom] [g [expr {$x + 0.25}]] [g [expr {$ybottom + 0.6}]]
        label $n c metal3
    }
    port make
}
foreach n {CS1 A1 B1 CS2 A2 B2 CS3 A3 B3 CSC E G F ENB} {
    set x [lindex [dict get $xs $n] 0]
    set v [dict get $tr [list $n $x]]
    set y [lindex $v 1]
    box values [g [expr {$x - 0.2}]] [g [expr {$y - 0.2}]] [g [expr {$x + 0.2}]] [g [expr {$y + 0.2}]]
    label $n c [expr {[lsearch $m2nets $n] >= 0 ? "metal2" : "metal3"}]
}

# ---------------------------------------------------------------- output
lassign [leaf_size] w h
puts [format "lakra_cmp: %.2f x %.2f um (%.0f um2); columns S1/R1, S2, S3, R2/R3, misc, tails; %d bus rows" \
    $w $h [expr {$w * $h}] [llength $rowend]]
write_leaf lakra_cmp
