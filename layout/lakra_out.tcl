# lakra_out: the output stage (spice/lakra_out.spice), drawn from the kit's device generators
# with explicit coordinates; no router.
#
# Run from the project's root (make layout-lakra_out):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/lakra_out.tcl
# Writes build/layout/lakra_out.gds.
#
# Floorplan (x right, y up; um). The devices sit under the MIM tiles, which cover the cell:
#   C_R  one generator block of 3 x 3 tiles (30 x 29.9) on the left, bottom plate VSS;
#   C_F  two generator blocks, 3 and 2 tiles (30 x 30) in columns on the right, bottom
#        plate VDD. Their top plates (metal4) join on metal4 straps outside the blocks:
#        RAMP below C_R, VGF above C_F; their bottom plates (metal3) join on metal3
#        bridges in the gaps (all of C_R's), and reach the rails below through via2 in a gap.
#   Under them, bottom to top:
#   - the digital band: under each of the seven array columns one slice: the first holds
#     the reset inverters and MRST; the others a trim bit's inverter (nfet row, pfet row)
#     and, beside it in the nfet row, the group's dump switch MB (Sb to VSS), groups 0..3
#     under the centre column and its neighbours. The trim and reset pins enter from the
#     bottom edge and stay in this band; a VSS line closes it above.
#   - the bus band: one metal1 line each for NB, S0..S5, RAMP and IZ, fed from above by
#     the array's drain tracks and from below by the switches' terminals; VSS lines
#     between S5's and RAMP's and between RAMP's and IZ's; the trim groups' at minimum
#     width. RAMP's line lies above the trim groups' lines, and MRST's RAMP stubs rise
#     left of them, so that no RAMP track or stub crosses a trim group's line; where the
#     trim groups' tracks cross RAMP's line, RAMP passes under them on li with a metal1
#     plate of the VSS line between.
#   - the unit array: 7 x 37 units (100 input, 94 base, 63 trim, 2 bias) in a ring of
#     dummy units. A unit is its source device MS (pfet_01v8 0.42/5) with its cascode MC
#     (pfet_01v8_lvt 0.84/2) beside it in the same row; the array's rows are rows of units,
#     sources and cascodes in two columns each. Every placement is point-symmetric about
#     the array's centre: trim group 0's unit is the centre, every other group, the input
#     units and the base units come in pairs mirrored through it, so each has its centroid
#     there. Input and output units alternate along the rows (an even spread of each kind
#     over the raster); the small groups (1, 2, 4, 8 units) and the bias units sit in the
#     centre column about the centre. One shared n-well with a tap strip (VDD) on the left
#     of every column; each column carries on metal2 its gate lines (VG, VGF over the
#     sources, near their two ends; VCAS over the cascodes) and, right of its cascodes, one
#     drain track for each drain net in it and one for each trim group's source node Sb,
#     with VSS tracks on both sides of RAMP's (from IZ's, and a wide one from the trim
#     groups'), the trim groups' at minimum width, and a VSS track after the last of them
#     (the next column's gate lines follow). Gate lines leave upwards to the top buses,
#     drain tracks downwards. The drains other than IZ's reach their tracks on li, under
#     the tracks and shields on their way. A trim unit's cascode drains into RAMP like a
#     base unit's; its source node leaves on a metal1 strip below the cascode, then on li
#     under the tracks, with a VSS plate over it where it passes RAMP's track and VSS li
#     lines beside it, to its group's track.
#   - the top band: VDD, VGF, VCAS and VG buses (metal1), then the diode MPD.
#   Left of the array: the cascode-bias mirror MNB1/MNB2 and the vertical lines (VDD,
#   VSS, NB, VCAS, RAMP). Right of it: R_F, 8 segments of res_high_po_0p35 (80 um) and a
#   dummy at each end, from VG to VGF, both ends at the top.
# Layers: li and metal1 in and between devices; metal1 for horizontal buses and stubs,
# metal2 for vertical tracks; metal3 only for the MIM bottom plates and their bridges;
# metal4 for the top plates and their straps. The digital lines never cross RAMP, VG, VGF
# or IZ: they run below the VSS line that closes the digital band.
#
# The script checks its own wires (metal1 and metal2, with their nets) for spacing and
# shorts before it writes the GDS, and stops with an error naming the two nets.

# ---------------------------------------------------------------- geometry helpers (um)
# g: layout/leaf.tcl (shared by the leaves); rect, sq, hwire and vwire here register nets.
source layout/leaf.tcl
# every wire drawn on metal1/metal2 is registered with its net for the check at the end
set wires {}
proc rect {layer x1 y1 x2 y2 {net ""}} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
    if {$net ne "" && ($layer eq "metal1" || $layer eq "metal2")} {
        lappend ::wires [list $layer $net [g $x1] [g $y1] [g $x2] [g $y2]]
    }
}
proc sq {layer x y s {net ""}} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $net
}
proc hwire {layer y x1 x2 w {net ""}} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}] $net
}
proc vwire {layer x y1 y2 w {net ""}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2 $net
}
# Contacts: metals first, the cut last (painting a metal over a cut would erase it).
proc mcon_at {x y net} { sq metal1 $x $y 0.29 $net; sq mcon $x $y 0.17 }
proc via12 {x y net} { sq metal1 $x $y 0.32 $net; sq metal2 $x $y 0.32 $net; sq via1 $x $y 0.26 }
proc via23 {x y} { sq metal2 $x $y 0.40; sq metal3 $x $y 0.50; sq via2 $x $y 0.28 }
proc via34 {x y} { sq metal3 $x $y 0.50; sq metal4 $x $y 0.50; sq via3 $x $y 0.32 }

# Device templates: one generator call for each kind of device; its instances are placed
# with their origin at (x, y). For the guarded devices the origin is the centre of the
# guard ring; for the array's devices (no guard ring, gate contact on top only) the channel
# is centred at y - 0.18.
set tmpn 0
proc template {gen params} {
    set p [sky130::${gen}_defaults]
    foreach {k v} $params { dict set p $k $v }
    box values -500 -500 -500 -500
    set inst TMPL[incr ::tmpn]
    magic::gencell sky130::$gen $inst {*}$p
    set def [instance list celldef $inst]
    select cell $inst
    delete
    select clear
    return $def
}
proc put {def inst x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    getcell $def child 0 0
    identify $inst
    if {[instance list celldef $inst] ne $def} { error "$inst: not placed" }
}

# ---------------------------------------------------------------- the array's placement
# Roles: IZ (input unit: gate VG, drain IZ), RAMP (base: VGF, RAMP), S0..S5 (trim group b:
# VGF, drain RAMP, source node Sb), NB (bias: VG, drain NB, no cascode). Active grid NR x NC,
# centre (RC, CC).
set NR 37
set NC 7
set RC [expr {$NR / 2}]
set CC [expr {$NC / 2}]
set role [dict create]
proc setpair {r c what} {
    global role NR NC
    dict set role $r,$c $what
    dict set role [expr {$NR - 1 - $r}],[expr {$NC - 1 - $c}] $what
}
dict set role $RC,$CC S0
# the centre column about the centre: groups 1, 2, 3 and the bias units, in pairs
set k 0
foreach what {S1 S2 S3 S2 S3 NB S3 S3} {
    incr k
    setpair [expr {$RC - $k}] $CC $what
}
# the rest of the lower half in raster order, each pair's kind by an even spread (the kind
# furthest behind its share takes the slot)
set need {IZ 50 RAMP 47 S5 16 S4 8}
set free {}
for {set r 0} {$r < $NR} {incr r} {
    for {set c 0} {$c < $NC} {incr c} {
        if {$r * $NC + $c >= $RC * $NC + $CC} break
        if {![dict exists $role $r,$c]} { lappend free [list $r $c] }
    }
}
set total 0
dict for {kind n} $need { incr total $n }
if {[llength $free] != $total} { error "array: [llength $free] free pairs for $total" }
set got [dict create]
dict for {kind n} $need { dict set got $kind 0 }
set i 0
foreach rc $free {
    incr i
    set best ""
    set bestv -1e9
    dict for {kind n} $need {
        set v [expr {double($n) * $i / $total - [dict get $got $kind]}]
        if {$v > $bestv + 1e-9} { set best $kind; set bestv $v }
    }
    dict incr got $best
    setpair {*}$rc $best
}
# counts and centroids
set count [dict create]
set sum [dict create]
dict for {rc what} $role {
    lassign [split $rc ,] r c
    dict incr count $what
    dict lappend sum $what [list $r $c]
}
foreach {what n} {IZ 100 RAMP 94 S0 1 S1 2 S2 4 S3 8 S4 16 S5 32 NB 2} {
    if {[dict get $count $what] != $n} { error "array: $what has [dict get $count $what] units, not $n" }
    set sr 0.0; set sc 0.0
    foreach rc [dict get $sum $what] { set sr [expr {$sr + [lindex $rc 0]}]; set sc [expr {$sc + [lindex $rc 1]}] }
    if {abs($sr / $n - $RC) > 1e-9 || abs($sc / $n - $CC) > 1e-9} { error "array: $what is off the centre" }
}
# the base unit nearest the centre (the first in raster order of the nearest) carries the label
# s_o0 on its source node, the name the schematic gives one base unit's (benches probe it)
set probe ""
set dbest 1e9
dict for {rc what} [lsort -stride 2 -dictionary [dict get [list x $role] x]] {
    if {$what ne "RAMP"} continue
    lassign [split $rc ,] r c
    set d [expr {($r - $RC) ** 2 + ($c - $CC) ** 2}]
    if {$d < $dbest} { set dbest $d; set probe "${r}_$c" }
}
proc gate_of {what} { return [expr {$what eq "IZ" || $what eq "NB" ? "VG" : "VGF"}] }
proc drain_of {what} { return [expr {$what eq "IZ" || $what eq "NB" ? $what : "RAMP"}] }
# the drain tracks a unit of this role reaches: a trim unit its drain's (RAMP) and its group's
# source node's
proc tracks_of {what} { return [expr {[string match S* $what] ? [list RAMP $what] : [list [drain_of $what]]}] }

# ---------------------------------------------------------------- start
drc off
units microns
load lakra_out

# the array's devices: no guard ring (one shared well, tap strips), gate contact on top
set MS [template sky130_fd_pr__pfet_01v8 {w 0.42 l 5 guard 0 botc 0}]
set MC [template sky130_fd_pr__pfet_01v8_lvt {w 0.84 l 2 guard 0 botc 0}]
# the trim units' cascode: its right-hand pad (the drain here; the generator calls it the
# source) on li only, so that the unit's source strip (metal1) can pass below it
set MCT [template sky130_fd_pr__pfet_01v8_lvt {w 0.84 l 2 guard 0 botc 0 viasrc 0}]
# guarded devices (origin at the ring's centre)
set MBD [template sky130_fd_pr__nfet_01v8 {w 0.42 l 1}]
set INVN [template sky130_fd_pr__nfet_01v8 {w 0.42 l 0.35}]
set INVP [template sky130_fd_pr__pfet_01v8 {w 0.84 l 0.35}]
set NBD [template sky130_fd_pr__nfet_01v8 {w 0.42 l 4}]
set PDD [template sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 20}]
# MRST, W 6: six fingers of 1 um (LVS merges them into one W 6 device)
set RSD [template sky130_fd_pr__nfet_01v8 {w 1 l 0.35 nf 6}]
set RFD [template sky130_fd_pr__res_high_po_0p35 {l 80 nx 10}]
set CRD [template sky130_fd_pr__cap_mim_m3_1 {w 30 l 29.9 nx 3 ny 3}]
set CF3D [template sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 ny 3}]
set CF2D [template sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 ny 2}]

# ---------------------------------------------------------------- levels (y)
# digital band
set yn 2.0                           ;# inverter nfets (ring +-0.995)
set yvss [expr {$yn - 0.995}]        ;# VSS rail on the nfet rings' lower edge
set yj1 [expr {$yn + 0.995 + 0.5}]   ;# trim pin onto inverter A's gates
set yj2 [expr {$yn + 0.995 + 1.1}]   ;# inverter A's output onto inverter B's gates
set yp [expr {$yn + 0.995 + 1.6 + 1.25}]  ;# inverter pfets (ring +-1.25)
set yva [expr {$yp + 1.25}]          ;# VDD rail A on the pfet rings' upper edge
set yrs [expr {$yva + 1.94}]         ;# MRST (ring +-1.285), clear of the pfets' well
set yshield [expr {$yrs + 1.285}]    ;# VSS line closing the digital band, on MRST's ring
# bus band, bottom to top; VSS lines shield RAMP from S5 (VSSR) and IZ from RAMP. RAMP's line
# lies above the trim groups' lines, so that RAMP's tracks from the array do not cross them
# (only the trim groups' tracks cross RAMP's line, once a column)
set busnets {NB S0 S1 S2 S3 S4 S5 VSSR RAMP VSS IZ}
set busy [dict create]
set k 0
foreach n $busnets { dict set busy $n [expr {$yshield + 0.9 + 0.7 * $k}]; incr k }
# array
set ay [expr {[dict get $busy IZ] + 0.5}]
set PY 1.70
proc rowy {gr} { return [expr {$::ay + 0.91 + $gr * $::PY}] }
set NGR [expr {$NR + 2}]
set ytop [expr {[rowy [expr {$NGR - 1}]] + 0.74}]
# top band
set yvdd [expr {$ytop + 0.46}]
# VGF next to VDD, VCAS between VGF and VG (VG's wiring kept off VGF), VG a wider step apart
set topy [dict create VGF [expr {$yvdd + 0.7}] VCAS [expr {$yvdd + 1.4}] VG [expr {$yvdd + 2.5}]]
set ympd [expr {[dict get $topy VG] + 0.15 + 0.4 + 1.125}]

# ---------------------------------------------------------------- columns (x)
# left margin: MNB column, then the vertical lines
set xmnb 3.0
set xl_vdd 0.6
set xl_vss 1.3
set xl_nb [expr {$xmnb - 1.0}]
set xl_vcas [expr {$xmnb + 2.145}]
set xl_ramp 6.4
set ax 7.3
# the drain nets of each active column, in a fixed order; VSS tracks shield RAMP from IZ
# (VSS) and from the trim groups' source nodes (VSSR: a group's coupling to RAMP loads RAMP
# only while the group is dumped, so it moves C(RAMP) with the code). The trim groups' tracks
# lie right of RAMP's: a trim unit's source strip crosses RAMP's track once (the same for
# every trim unit), and no other unit's drain crosses a trim group's track
set order {IZ VSS RAMP VSSR S5 S4 S3 S2 S1 S0 NB VSSE}
set X0 {}
set tracks [dict create]
set x $ax
lappend X0 $x
set x [expr {$x + 9.5}]
# the gap between C_R's and C_F's bottom plates (1.2 wide, no metal3): a column whose RAMP
# track would lie under it moves right until its IZ shield lies there, so that C_F's top
# plate (VGF) does not see RAMP through the gap
set gapx [expr {2 * 48.99 + 0.6}]
for {set c 0} {$c < $NC} {incr c} {
    set here {}
    for {set r 0} {$r < $NR} {incr r} { lappend here {*}[tracks_of [dict get $role $r,$c]] }
    if {[lsearch $here IZ] >= 0 && [lsearch $here RAMP] >= 0} { lappend here VSS }
    if {[lsearch $here RAMP] >= 0 && [llength [lsearch -all -regexp $here {^(S[0-5]|NB)$}]] > 0} { lappend here VSSR }
    if {[llength [lsearch -all -regexp $here {^(S[0-5]|NB)$}]] > 0} { lappend here VSSE }
    set nets {}
    foreach n $order { if {[lsearch $here $n] >= 0} { lappend nets $n } }
    set kr [lsearch $nets RAMP]
    set ks [lsearch $nets VSS]
    if {$kr >= 0 && $ks >= 0 && abs($x + 9.6 + 0.7 * $kr - $gapx) < 1.05} {
        set x [expr {max($x, $gapx - 9.6 - 0.7 * $ks)}]
    }
    lappend X0 $x
    # track k's place: 0.7 apart; VSSR is a wide shield (1.0) and takes two places
    set k 0
    foreach n $nets {
        set wide [expr {$n eq "VSSR"}]
        dict set tracks $c $n [expr {$x + 9.6 + 0.7 * $k + 0.35 * $wide}]
        incr k [expr {1 + $wide}]
        if {[string match S* $n] && abs([dict get $tracks $c $n] - $gapx) < 0.7} {
            error "lakra_out: S track of column $c under the gap between C_R and C_F"
        }
    }
    set x [expr {$x + 9.6 + 0.7 * ($k - 1) + 0.65}]
}
lappend X0 $x
set axr [expr {$x + 9.11 + 0.2}]

# ---------------------------------------------------------------- unit array
# unit geometry about the column's left edge X and the row's origin Y (MS at X + 3.47,
# MC at X + 7.82): tap strip 0..0.41; MS source pad 0.71..0.94, drain pad 6.00..6.23, gate
# strip 0.99..5.95 at Y + 0.235..0.465; MC source pad 6.56..6.79, drain pad 8.85..9.08, pads
# Y - 0.6..0.24, gate strip 6.84..8.80 at Y + 0.445..0.675. Stubs at Y - 0.30..-0.06.
# Base and trim units' cascodes have no metal1 on their drain pads (the generator's viasrc 0:
# its "source" is the right-hand pad), so that a trim unit's source strip can pass below the
# pad. A trim unit's source node (its group's Sb) leaves on metal1 at Y - 0.80..-0.64, below
# the cascode and between the rows' metal, then on li at Y - 0.805..-0.635 from just short of
# RAMP's track to its group's; its drain leaves on li at Y + 0.07..0.24 (0.71 above) to RAMP's
# track, so that the strip's only crossing of RAMP is RAMP's track, where a VSS plate
# (metal1) lies between them. VSS li lines at Y - 0.40..-0.23 and Y - 1.245..-1.075 keep the
# strip's li from the drains' li of its own row and of the row below.
# the source devices' gate lines near the two ends of their gate strips, 4.1 apart (VG's
# coupling to VGF); VG's at metal2's minimum width (its capacitance to C_R's bottom plate)
set xg [dict create VG 1.60 VGF 5.70 VCAS 7.82]
set lo [dict create]  ;# lowest via of a gate line in a column: {c net} -> y
set hi [dict create]  ;# highest via of a drain track: {c net} -> y
set nunits 0
for {set gc 0} {$gc < $NC + 2} {incr gc} {
    set X [lindex $X0 $gc]
    for {set gr 0} {$gr < $NGR} {incr gr} {
        set Y [rowy $gr]
        set c [expr {$gc - 1}]
        set r [expr {$gr - 1}]
        set dummy [expr {$c < 0 || $c >= $NC || $r < 0 || $r >= $NR}]
        set what [expr {$dummy ? "D" : [dict get $role $r,$c]}]
        set tag [expr {$dummy ? "d${gr}_$gc" : "${r}_$c"}]
        put $MS XMS_$tag [expr {$X + 3.47}] $Y
        if {$what ne "NB"} { put [expr {$what eq "RAMP" || [string match S* $what] ? $MCT : $MC}] XMC_$tag [expr {$X + 7.82}] $Y }
        incr nunits
        set ys [expr {$Y - 0.18}]
        # source to the tap strip
        rect metal1 [expr {$X + 0.06}] [expr {$Y - 0.30}] [expr {$X + 0.94}] [expr {$Y - 0.06}] VDD
        if {$dummy} {
            # every terminal on VDD
            rect metal1 [expr {$X + 0.71}] [expr {$Y - 0.39}] [expr {$X + 1.10}] [expr {$Y + 0.465}] VDD
            rect metal1 [expr {$X + 5.84}] [expr {$Y - 0.39}] [expr {$X + 6.23}] [expr {$Y + 0.465}] VDD
            rect metal1 [expr {$X + 6.00}] [expr {$Y - 0.30}] [expr {$X + 6.79}] [expr {$Y - 0.06}] VDD
            rect metal1 [expr {$X + 6.56}] [expr {$Y - 0.60}] [expr {$X + 6.95}] [expr {$Y + 0.675}] VDD
            rect metal1 [expr {$X + 8.69}] [expr {$Y - 0.60}] [expr {$X + 9.08}] [expr {$Y + 0.675}] VDD
            continue
        }
        set gnet [gate_of $what]
        set dnet [drain_of $what]
        set xt [dict get $tracks $c $dnet]
        # gate of MS onto its line
        set xv [expr {$X + [dict get $xg $gnet]}]
        via12 $xv [expr {$Y + 0.35}] $gnet
        if {![dict exists $lo "$c $gnet"] || [dict get $lo "$c $gnet"] > $Y + 0.35} { dict set lo "$c $gnet" [expr {$Y + 0.35}] }
        if {$what eq "NB"} {
            # bias unit: its source device's drain straight to the NB track
            rect metal1 [expr {$X + 6.00}] [expr {$Y - 0.30}] [expr {$xt + 0.16}] [expr {$Y - 0.06}] NB
        } else {
            set snet [expr {[string match S* $what] ? $what : "s_$tag"}]
            rect metal1 [expr {$X + 6.00}] [expr {$Y - 0.30}] [expr {$X + 6.79}] [expr {$Y - 0.06}] $snet
            if {$tag eq $probe} {
                box values [g [expr {$X + 6.35}]] [g [expr {$Y - 0.23}]] [g [expr {$X + 6.45}]] [g [expr {$Y - 0.13}]]
                label s_o0 c metal1
            }
            via12 [expr {$X + 7.82}] [expr {$Y + 0.56}] VCAS
            if {![dict exists $lo "$c VCAS"] || [dict get $lo "$c VCAS"] > $Y + 0.56} { dict set lo "$c VCAS" [expr {$Y + 0.56}] }
            if {$dnet eq "IZ"} {
                rect metal1 [expr {$X + 8.85}] [expr {$Y - 0.30}] [expr {$xt + 0.16}] [expr {$Y - 0.06}] $dnet
            } elseif {[string match S* $what]} {
                # trim unit: the source strip on metal1 from the cascode's left pad, below the
                # cascode (whose drain pad has no metal1), to an mcon short of RAMP's track;
                # on li from there, under RAMP's track and the wide shield beyond it, to the
                # group's track. Over the li, a metal1 plate on the shield lies between it and
                # RAMP's track
                set xs [dict get $tracks $c $what]
                set xv [dict get $tracks $c VSSR]
                set yss [expr {$Y - 0.72}]
                set xm [expr {$xt - 0.75}]
                rect metal1 [expr {$X + 6.56}] [expr {$Y - 0.80}] [expr {$X + 6.79}] [expr {$Y - 0.55}] $what
                rect metal1 [expr {$X + 6.56}] [expr {$yss - 0.08}] $xm [expr {$yss + 0.08}] $what
                mcon_at $xm $yss $what
                rect locali [expr {$xm - 0.165}] [expr {$yss - 0.085}] [expr {$xs + 0.165}] [expr {$yss + 0.085}]
                sq mcon $xs $yss 0.17
                via12 $xs $yss $what
                if {![dict exists $hi "$c $what"] || [dict get $hi "$c $what"] < $yss} { dict set hi "$c $what" $yss }
                rect metal1 [expr {$xm + 0.29}] [expr {$yss - 0.16}] [expr {$xv + 0.16}] [expr {$Y - 0.20}] VSS
                via12 $xv $yss VSS
                # VSS li lines above and below the source strip's li, from past the cascode's
                # drain pad to the shield: the drains' li (this unit's above, the unit's below)
                # would face it there
                rect locali [expr {$X + 9.30}] [expr {$Y - 0.40}] [expr {$xv + 0.085}] [expr {$Y - 0.23}]
                sq mcon $xv [expr {$Y - 0.315}] 0.17
                rect locali [expr {$X + 9.30}] [expr {$Y - 1.245}] [expr {$xv + 0.085}] [expr {$Y - 1.075}]
                rect metal1 [expr {$xv - 0.16}] [expr {$Y - 1.32}] [expr {$xv + 0.16}] [expr {$Y - 0.80}] VSS
                sq mcon $xv [expr {$Y - 1.16}] 0.17
                # the drain on li, above the strip, to RAMP's track
                set ys [expr {$Y + 0.155}]
                rect locali [expr {$X + 8.88}] [expr {$ys - 0.085}] [expr {$xt + 0.165}] [expr {$ys + 0.085}]
                sq mcon $xt $ys 0.17
            } else {
                # the other drains pass under the IZ track and the shield on li, which couples
                # to IZ about a third as much as metal1 would; mcon onto the track's via
                rect locali [expr {$X + 8.88}] [expr {$ys - 0.085}] [expr {$xt + 0.165}] [expr {$ys + 0.085}]
                sq mcon $xt $ys 0.17
            }
        }
        via12 $xt $ys $dnet
        if {![dict exists $hi "$c $dnet"] || [dict get $hi "$c $dnet"] < $ys} { dict set hi "$c $dnet" $ys }
    }
}
# tap strips (VDD) on the left of every column, up to the VDD bus
set ytap1 [expr {[rowy 0] - 0.5}]
set ytap2 [expr {[rowy [expr {$NGR - 1}]] + 0.5}]
foreach X $X0 {
    rect nsubdiff $X $ytap1 [expr {$X + 0.41}] $ytap2
    rect locali [expr {$X + 0.12}] [expr {$ytap1 + 0.04}] [expr {$X + 0.29}] [expr {$ytap2 - 0.04}]
    rect nsubdiffcont [expr {$X + 0.12}] [expr {$ytap1 + 0.12}] [expr {$X + 0.29}] [expr {$ytap2 - 0.12}]
    rect metal1 [expr {$X + 0.06}] [expr {$ytap1 + 0.12}] [expr {$X + 0.35}] [expr {$yvdd + 0.2}] VDD
    rect mcon [expr {$X + 0.12}] [expr {$ytap1 + 0.17}] [expr {$X + 0.29}] [expr {$ytap2 - 0.17}]
}
rect nwell [expr {$ax - 0.2}] $ay [expr {$axr + 0.05}] $ytop

# gate lines up to the top buses, drain tracks down to the bus band
dict for {cn y} $lo {
    lassign $cn c n
    set x [expr {[lindex $X0 [expr {$c + 1}]] + [dict get $xg $n]}]
    vwire metal2 $x [expr {$y - 0.16}] [expr {[dict get $topy $n] + 0.16}] [expr {$n eq "VG" ? 0.14 : 0.30}] $n
    via12 $x [dict get $topy $n] $n
}
dict for {cn y} $hi {
    lassign $cn c n
    set x [dict get $tracks $c $n]
    # IZ's tracks at metal2's minimum width: the other drains' stubs cross them; the trim
    # groups' too: each cross RAMP's line in the bus band
    vwire metal2 $x [expr {[dict get $busy $n] - 0.16}] [expr {$y + 0.16}] [expr {$n eq "IZ" || [string match S* $n] ? 0.14 : 0.30}] $n
    via12 $x [dict get $busy $n] $n
}
# the VSS shield between each column's IZ and RAMP tracks, from its line in the bus band up
# past the higher of the two
for {set c 0} {$c < $NC} {incr c} {
    if {![dict exists $tracks $c VSS]} continue
    set x [dict get $tracks $c VSS]
    set y [expr {max([dict get $hi "$c IZ"], [dict get $hi "$c RAMP"]) + 0.3}]
    vwire metal2 $x [expr {[dict get $busy VSS] - 0.16}] $y 0.30 VSS
    via12 $x [dict get $busy VSS] VSS
}
# the VSS shield right of each column's RAMP track, up past RAMP's and its neighbour's
for {set c 0} {$c < $NC} {incr c} {
    if {![dict exists $tracks $c VSSR]} continue
    set x [dict get $tracks $c VSSR]
    set y [dict get $hi "$c RAMP"]
    foreach n {S5 S4 S3 S2 S1 S0 NB} {
        if {[dict exists $hi "$c $n"]} { set y [expr {max($y, [dict get $hi "$c $n"])}]; break }
    }
    vwire metal2 $x [expr {[dict get $busy VSSR] - 0.16}] [expr {$y + 0.3}] 1.0 VSS
    via12 $x [dict get $busy VSSR] VSS
}
# the VSS shield right of each column's last trim-group (or NB) track, up past the highest of
# them, down to the VSS line: the next column's gate lines (VG, VGF) lie right of it
for {set c 0} {$c < $NC} {incr c} {
    if {![dict exists $tracks $c VSSE]} continue
    set x [dict get $tracks $c VSSE]
    set y -1e9
    foreach n {S5 S4 S3 S2 S1 S0 NB} {
        if {[dict exists $hi "$c $n"]} { set y [expr {max($y, [dict get $hi "$c $n"])}] }
    }
    vwire metal2 $x [expr {[dict get $busy VSS] - 0.16}] [expr {$y + 0.3}] 0.30 VSS
    via12 $x [dict get $busy VSS] VSS
}

# ---------------------------------------------------------------- digital band: slices
# Slice b (under the column given by slice_of): inverter A (T -> TB) at xa and, beside it in
# the nfet row (outside the pfets' well), the group's dump switch MB (nfet 0.42 / 1, drain Sb,
# gate TB, source VSS) at xb. Slice 6: RST -> RSTB -> RSTP (inverters A and B) and MRST.
# Device pads (about the centre): inverters' S/D metal1 at x +-0.32, MB's at +-0.645; nfet
# gate strips y +-(0.37..0.60), pfet 0.84: +-(0.625..0.855).
proc inverter {name x in out} {
    global INVN INVP yn yp yvss yva yj1
    put $INVN XMN_$name $x $yn
    put $INVP XMP_$name $x $yp
    # sources to the rings (li), rings to the rails
    hwire locali $yn [expr {$x - 0.975}] [expr {$x - 0.235}] 0.30 ""
    hwire locali $yp [expr {$x - 0.975}] [expr {$x - 0.235}] 0.60 ""
    foreach dx {-0.6 0.6} {
        mcon_at [expr {$x + $dx}] $yvss VSS
        mcon_at [expr {$x + $dx}] $yva VDD
    }
    # gates joined
    vwire metal1 $x [expr {$yn + 0.37}] [expr {$yp - 0.625}] 0.30 $in
    # the unused gate strips (nfet's lower, pfet's upper) grown to metal1's minimum area
    rect metal1 [expr {$x - 0.155}] [expr {$yn - 0.655}] [expr {$x + 0.155}] [expr {$yn - 0.37}] $in
    rect metal1 [expr {$x - 0.155}] [expr {$yp + 0.625}] [expr {$x + 0.155}] [expr {$yp + 0.91}] $in
    # drains joined on the output line
    via12 [expr {$x + 0.32}] $yn $out
    via12 [expr {$x + 0.32}] $yp $out
}
set slice_x {}
set stubs {}   ;# {net x}: lines from the band up to the bus band
# the slices' order under the columns: the reset slice first, under the leftmost column, so
# that MRST's RAMP stubs rise where no trim group's line runs; groups 0..3 (their units all in
# the centre column) under it and its neighbours, so their lines in the bus band stay short
set slice_of {6 5 2 0 1 3 4}
for {set slot 0} {$slot < $NC} {incr slot} {
    set b [lindex $slice_of $slot]
    set sx [lindex $X0 [expr {$slot + 1}]]
    set xa [expr {$sx + 2.0}]
    set xb [expr {$sx + 5.0}]
    lappend slice_x $xa $xb
    if {$b < 6} {
        set pin T$b; set n1 TB$b
        set ia T${b}A
    } else {
        set pin RST; set n1 RSTB; set n2 RSTP
        set ia RSTA; set ib RSTB
    }
    inverter $ia $xa $pin $n1
    if {$b == 6} { inverter $ib $xb $n1 $n2 }
    # one well over the slice's pfets (nwells of one net may not stand apart)
    # (the generator's wells reach 1.515 above and below a pfet 0.84's centre)
    set xwr [expr {$b < 6 ? $xa : $xb}]
    rect nwell [expr {$xa - 1.155}] [expr {$yp - 1.6}] [expr {$xwr + 0.32 + 1.155}] [expr {$yp + 1.6}]
    # the pin from the bottom edge onto inverter A's gates
    # (moved left of a via stack that joins C_R's bottom plate to the VSS rail, if it lies there)
    set xpin [expr {$xa - 0.6}]
    foreach gx {-16.53 16.53} {
        set xg2 [expr {48.99 + $gx}]
        if {abs($xpin - $xg2) < 0.5} { set xpin [expr {$xg2 - 0.5}] }
    }
    vwire metal2 $xpin 0.0 [expr {$yj1 + 0.16}] 0.30 $pin
    via12 $xpin $yj1 $pin
    hwire metal1 $yj1 $xpin $xa 0.23 $pin
    dict set pins $pin $xpin
    # inverter A's drains joined
    vwire metal2 [expr {$xa + 0.32}] $yn [expr {$yp + 0.16}] 0.30 $n1
    if {$b < 6} {
        # TB onto MB's upper gate strip
        hwire metal2 $yj2 [expr {$xa + 0.32}] $xb 0.30 $n1
        via12 $xb $yj2 $n1
        vwire metal1 $xb [expr {$yn + 0.37}] [expr {$yj2 + 0.16}] 0.30 $n1
        put $MBD XMB_$b $xb $yn
        # source to the ring (li), the ring to the VSS rail
        hwire locali $yn [expr {$xb - 1.215}] [expr {$xb - 0.6}] 0.30 ""
        foreach dx {-0.6 0.6} { mcon_at [expr {$xb + $dx}] $yvss VSS }
        # drain: Sb, up to its line in the bus band
        via12 [expr {$xb + 0.645}] $yn S$b
        lappend stubs [list S$b [expr {$xb + 0.645}] $yn]
    } else {
        # inverter A's output onto inverter B's gates
        hwire metal2 $yj2 [expr {$xa + 0.32}] [expr {$xb - 0.2}] 0.30 $n1
        via12 [expr {$xb - 0.2}] $yj2 $n1
        rect metal1 [expr {$xb - 0.36}] [expr {$yj2 - 0.16}] [expr {$xb + 0.15}] [expr {$yj2 + 0.16}] $n1
        # MRST: six fingers, pads at -1.92..1.92 (pitch 0.64): even pads VSS, odd pads RAMP
        set xr [expr {$xb + 0.32}]
        put $RSD XMRST $xr $yrs
        for {set f 0} {$f < 7} {incr f} {
            set xp [expr {$xr - 1.92 + 0.64 * $f}]
            set n [expr {$f % 2 ? "RAMP" : "VSS"}]
            via12 $xp $yrs $n
            lappend stubs [list $n $xp $yrs]
        }
        # gates: the lower strips joined, down to the RSTP line
        hwire metal1 [expr {$yrs - 0.775}] [expr {$xr - 1.755}] [expr {$xr + 1.755}] 0.23 RSTP
        hwire metal1 [expr {$yrs + 0.775}] [expr {$xr - 1.755}] [expr {$xr + 1.755}] 0.23 RSTP
        vwire metal1 $xr [expr {$yrs - 0.89}] [expr {$yrs - 1.03 - 0.16}] 0.30 RSTP
        vwire metal2 $xr $yn [expr {$yrs - 1.03}] 0.30 RSTP
        via12 $xr [expr {$yrs - 1.03}] RSTP
        # ring onto the VSS line (its upper edge lies under the line)
        foreach dx {-1.5 -0.5 0.5 1.5} { sq mcon [expr {$xr + $dx}] $yshield 0.17 }
        set xen [expr {$sx + 8.3}]
    }
}
# the stubs up to their lines
foreach s $stubs {
    lassign $s n x y0
    set y1 [expr {$n eq "VSS" ? $yshield : [dict get $busy $n]}]
    vwire metal2 $x $y0 [expr {$y1 + 0.16}] 0.30 $n
    if {$n eq "VSS"} { via12 $x $y1 $n } else { via12 $x $y1 $n }
}
set xs0 [lindex $X0 1]
set xs6 [lindex $X0 $NC]
# rails: VSS (bottom), VDD A and B, the VSS line closing the band
hwire metal1 $yvss $xl_vss [expr {$xs6 + 9.0}] 0.23 VSS
hwire metal1 $yva $xl_vdd [expr {$xs6 + 6.5}] 0.23 VDD
hwire metal1 $yshield $xl_vss [expr {$xs6 + 7.5}] 0.40 VSS

# ---------------------------------------------------------------- cascode bias (left)
# MNB1 (NB diode) at yn, MNB2 (VCAS <- NB) above; their gates joined between them.
set ymnb2 [expr {$yn + 2.5}]
put $NBD XMNB1 $xmnb $yn
put $NBD XMNB2 $xmnb $ymnb2
foreach y [list $yn $ymnb2] { hwire locali $y [expr {$xmnb - 2.8}] [expr {$xmnb - 2.06}] 0.30 "" }
rect locali [expr {$xmnb - 2.8}] [expr {$yn + 0.9}] [expr {$xmnb - 2.63}] [expr {$ymnb2 - 0.9}]
foreach dx {-1.5 1.5} { mcon_at [expr {$xmnb + $dx}] $yvss VSS }
vwire metal1 $xmnb [expr {$yn + 0.37}] [expr {$ymnb2 - 0.37}] 0.30 NB
rect metal1 [expr {$xmnb + 1.9}] [expr {$yn - 0.21}] [expr {$xmnb + 2.26}] [expr {$yn + 0.6}] NB
via12 $xl_nb [expr {$ymnb2 + 0.485}] NB
vwire metal2 $xl_nb [expr {$ymnb2 + 0.485}] [expr {[dict get $busy NB] + 0.16}] 0.30 NB
via12 $xl_nb [dict get $busy NB] NB
via12 $xl_vcas $ymnb2 VCAS
vwire metal2 $xl_vcas $ymnb2 [expr {[dict get $topy VCAS] + 0.16}] 0.30 VCAS
via12 $xl_vcas [dict get $topy VCAS] VCAS
# VSS line of the left margin: rail to the band's closing line and on to the shield line of
# the bus band; VDD line: rail A to the bus
vwire metal2 $xl_vss $yvss [expr {[dict get $busy VSS] + 0.16}] 0.30 VSS
via12 $xl_vss $yvss VSS
via12 $xl_vss $yshield VSS
via12 $xl_vss [dict get $busy VSSR] VSS
via12 $xl_vss [dict get $busy VSS] VSS
vwire metal2 $xl_vdd $yva $yvdd 0.30 VDD
via12 $xl_vdd $yva VDD
via12 $xl_vdd $yvdd VDD

# ---------------------------------------------------------------- bus band
# each bus from its leftmost to its rightmost user (IZ from the left edge: its port)
set busx [dict create IZ {0.0} NB [list $xl_nb] RAMP [list $xl_ramp] VSS [list $xl_vss] VSSR [list $xl_vss]]
dict for {cn y} $hi {
    lassign $cn c n
    dict lappend busx $n [dict get $tracks $c $n]
}
for {set c 0} {$c < $NC} {incr c} {
    if {[dict exists $tracks $c VSS]} { dict lappend busx VSS [dict get $tracks $c VSS] }
    if {[dict exists $tracks $c VSSR]} { dict lappend busx VSSR [dict get $tracks $c VSSR] }
    if {[dict exists $tracks $c VSSE]} { dict lappend busx VSS [dict get $tracks $c VSSE] }
}
foreach s $stubs { lassign $s n x; if {$n ne "VSS"} { dict lappend busx $n $x } }
foreach n $busnets {
    set xs [lsort -real [dict get $busx $n]]
    dict set busext $n [list [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]]
    if {$n eq "RAMP"} continue
    # the trim groups' lines at metal1's minimum width
    hwire metal1 [dict get $busy $n] [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] \
        [expr {[string match S* $n] ? 0.14 : 0.30}] [expr {$n eq "VSSR" ? "VSS" : $n}]
}
# RAMP's line: where a column's trim-group tracks (and NB's) cross it on their way down, it
# passes under them on li, and a metal1 plate of the VSSR line lies between (a crossing of
# metal1 and metal2 would couple each group's source node to RAMP)
lassign [dict get $busext RAMP] x1 x2
set yr [dict get $busy RAMP]
set segs {}
for {set c 0} {$c < $NC} {incr c} {
    set xa 1e9; set xb -1e9
    foreach n {S5 S4 S3 S2 S1 S0 NB} {
        if {[dict exists $hi "$c $n"]} {
            set x [dict get $tracks $c $n]
            set xa [expr {min($xa, $x)}]; set xb [expr {max($xb, $x)}]
        }
    }
    if {$xb < $xa || $xa > $x2} continue
    if {$xb > $x2} { error "lakra_out: column $c's trim tracks straddle the end of RAMP's line" }
    set xm1 [expr {$xa - 1.2}]
    set xm2 [expr {$xb + 1.2}]
    lappend segs $x1 [expr {$xm1 + 0.145}]
    set x1 [expr {$xm2 - 0.145}]
    foreach xm [list $xm1 $xm2] { mcon_at $xm $yr RAMP }
    rect locali [expr {$xm1 - 0.165}] [expr {$yr - 0.085}] [expr {$xm2 + 0.165}] [expr {$yr + 0.085}]
    rect metal1 [expr {$xa - 0.91}] [expr {[dict get $busy VSSR] - 0.15}] [expr {$xb + 0.91}] [expr {$yr + 0.16}] VSS
}
lappend segs $x1 $x2
foreach {xa xb} $segs { hwire metal1 $yr $xa $xb 0.30 RAMP }
# no RAMP stub from below (MRST's) may cross a trim group's line: a group's coupling to RAMP
# loads RAMP only while the group is dumped
foreach s $stubs {
    lassign $s n x
    if {$n ne "RAMP"} continue
    foreach b {0 1 2 3 4 5} {
        lassign [dict get $busext S$b] x1 x2
        if {$x + 0.15 > $x1 - 0.14 && $x - 0.15 < $x2 + 0.14} { error "lakra_out: a RAMP stub at x $x crosses S$b's line" }
    }
}

# ---------------------------------------------------------------- R_F (right of the array)
# 10 segments (pitch 0.83) about the centre, dummies at both ends (pads on the ring); the
# chain enters segment 1 at the top (VG) and zigzags to segment 8, which ends at the top
# (VGF). Pads: metal1 over the end contacts, centred 41.0 above and below the centre.
set rfx [expr {$axr + 1.0 + 4.475}]
# VG's end (segment 1) and VGF's (segment 8) rise past the via that joins C_F's bottom plates to
# the VDD bus and past MPD's VDD line (x below, from the MIM blocks' and MPD's places): R_F
# moves right until neither end lies at either
set xgf [expr {2 * 48.99 + 1.2 + 2 * 15.93 + 0.6}]
set xpv [expr {2 * 48.99 + 1.2 + 15.93 + 31.86 + 1.2 - 2.0 - 9.0}]
for {set k 0} {$k < 10} {incr k} {
    set moved 0
    foreach s {1 8} {
        foreach xf [list $xgf $xpv] {
            set xe [expr {$rfx + ($s - 4.5) * 0.83}]
            if {abs($xe - $xf) < 0.6} { set rfx [expr {$rfx + $xf + 0.6 - $xe}]; set moved 1 }
        }
    }
    if {!$moved} break
}
set rfy [expr {$yvdd - 0.5 - 42.645}]
put $RFD XRF $rfx $rfy
set segx {}
for {set s 0} {$s < 10} {incr s} { lappend segx [expr {$rfx + ($s - 4.5) * 0.83}] }
set ypt [expr {$rfy + 41.0}]
set ypb [expr {$rfy - 41.0}]
foreach s {0 9} {
    set xr [expr {$s == 0 ? $rfx - 4.475 : $rfx + 4.475}]
    foreach yy [list $ypt $ypb] { hwire locali $yy $xr [lindex $segx $s] 0.30 "" }
}
for {set s 1} {$s < 8} {incr s} {
    set xa [lindex $segx $s]
    set xb [lindex $segx [expr {$s + 1}]]
    if {$s % 2} {
        set yy [expr {$ypb - 0.4}]
    } else {
        set yy [expr {$ypt + 0.4}]
    }
    via12 $xa $yy RF_$s
    via12 $xb $yy RF_$s
    hwire metal2 $yy $xa $xb 0.30 RF_$s
}
# ring to VSS: the bottom rail reaches its left side
mcon_at [expr {$rfx - 4.475}] $yvss VSS
hwire metal1 $yvss [expr {$xs6 + 9.0}] [expr {$rfx - 4.475}] 0.23 VSS
# the ends up to the top buses
set xvg [lindex $segx 1]
set xvgf [lindex $segx 8]
via12 $xvg [expr {$ypt - 0.4}] VG
vwire metal2 $xvg [expr {$ypt - 0.4}] [expr {[dict get $topy VG] + 0.16}] 0.30 VG
via12 $xvg [dict get $topy VG] VG
via12 $xvgf [expr {$ypt - 0.4}] VGF

# ---------------------------------------------------------------- MIM blocks
# C_R: 3 x 3 block, lower left at (0, 0) (its metal3 +-48.99 x +-46.65 about the origin).
set crx 48.99
set cry 46.65
put $CRD XCR $crx $cry
# C_F: the 3-tile column 1.2 right of C_R, the 2-tile column 1.2 further, tops aligned
set cf3x [expr {2 * 48.99 + 1.2 + 15.93}]
set cf3y 46.8
put $CF3D XCF3 $cf3x $cf3y
set cf2x [expr {$cf3x + 31.86 + 1.2}]
set cf2y [expr {2 * 46.8 - 31.0}]
put $CF2D XCF2 $cf2x $cf2y
# C_R's top plates (RAMP): their lower stubs down to a metal4 strap below the block, a via
# stack at the left margin's RAMP line
set ystrap [expr {$cry - 48.6}]
foreach dx {-33.79 -0.73 32.33} {
    vwire metal4 [expr {$crx + $dx}] [expr {$cry - 47.0}] [expr {$ystrap - 0.25}] 0.52
}
hwire metal4 $ystrap $xl_ramp [expr {$crx + 32.59}] 0.50 ""
via34 $xl_ramp $ystrap
via23 $xl_ramp $ystrap
vwire metal2 $xl_ramp $ystrap [expr {[dict get $busy RAMP] + 0.16}] 0.30 RAMP
via12 $xl_ramp [dict get $busy RAMP] RAMP
# C_F's top plates (VGF): upper stubs up to a strap above the blocks, a via stack over
# R_F's VGF end, down to the VGF bus and the pad
set ystrapf [expr {2 * 46.8 + 1.7}]
foreach xx [list [expr {$cf3x - 0.73}] [expr {$cf2x - 0.73}]] {
    vwire metal4 $xx [expr {2 * 46.8 - 0.3}] [expr {$ystrapf + 0.25}] 0.52
}
hwire metal4 $ystrapf [expr {$cf3x - 0.99}] [expr {$cf2x - 0.47}] 0.50 ""
if {$xvgf < $cf3x - 0.99 || $xvgf > $cf2x - 0.47} { error "R_F's VGF end is not under the C_F strap" }
via34 $xvgf $ystrapf
via23 $xvgf $ystrapf
vwire metal2 $xvgf [expr {$ypt - 0.4}] $ystrapf 0.30 VGF
via12 $xvgf [dict get $topy VGF] VGF
# bottom plates: C_R's columns joined on metal3 across the gaps; a via2 in each gap onto the
# VSS rail below; C_F's two blocks joined, a via2 in their gap onto the VDD bus
foreach gx {-16.53 16.53} {
    set x [expr {$crx + $gx}]
    rect metal3 [expr {$x - 0.7}] [expr {$cry - 46.65}] [expr {$x + 0.7}] [expr {$cry + 46.65}]
    via23 $x $yvss
    via12 $x $yvss VSS
}
# and its rows of tiles joined on metal3 across the gaps between them, over the whole width:
# the top plates' edges (RAMP) otherwise see the gate lines (VG, VGF) below the gaps
foreach gy {-15.75 15.75} {
    set y [expr {$cry + $gy}]
    rect metal3 [expr {$crx - 48.99}] [expr {$y - 0.6}] [expr {$crx + 48.99}] [expr {$y + 0.6}]
}
set xgf [expr {$cf3x + 15.93 + 0.6}]
rect metal3 [expr {$xgf - 0.7}] [expr {$cf2y - 31.0}] [expr {$xgf + 0.7}] [expr {$cf2y + 31.0}]
via23 $xgf $yvdd
via12 $xgf $yvdd VDD

# ---------------------------------------------------------------- top band
# MPD over the C_F 2-tile column: source and ring on VDD, drain and gate on VCAS
set xmpd [expr {$cf2x - 2.0}]
put $PDD XMPD $xmpd $ympd
hwire locali $ympd [expr {$xmpd - 10.8}] [expr {$xmpd - 10.06}] 0.30 ""
rect metal1 [expr {$xmpd + 9.9}] [expr {$ympd - 0.21}] [expr {$xmpd + 10.26}] [expr {$ympd + 0.645}] VCAS
if {abs($xpv - ($xmpd - 9.0)) > 1e-6} { error "lakra_out: MPD's VDD line is not where R_F's place assumed it" }
mcon_at $xpv [expr {$ympd - 1.04}] VDD
via12 $xpv [expr {$ympd - 1.04}] VDD
vwire metal2 $xpv $yvdd [expr {$ympd - 1.04}] 0.30 VDD
via12 $xpv $yvdd VDD
set xpc [expr {$xmpd + 10.145}]
via12 $xpc $ympd VCAS
vwire metal2 $xpc [dict get $topy VCAS] $ympd 0.30 VCAS
via12 $xpc [dict get $topy VCAS] VCAS
# buses
hwire metal1 $yvdd $xl_vdd [expr {$xpv + 0.16}] 0.40 VDD
hwire metal1 [dict get $topy VCAS] $xl_vcas [expr {$xpc + 0.16}] 0.30 VCAS
hwire metal1 [dict get $topy VGF] [expr {$ax + 9.5}] [expr {$xvgf + 0.16}] 0.30 VGF
hwire metal1 [dict get $topy VG] 0.0 [expr {$xvg + 0.16}] 0.30 VG

# ---------------------------------------------------------------- EN: a pin, no device uses it
vwire metal2 $xen 0.0 0.8 0.30 EN

# ---------------------------------------------------------------- check the wires
# metal1/metal2 of two nets closer than 0.14 um (or touching) stops the script
proc check_wires {} {
    set bins [dict create]
    set n 0
    foreach w $::wires {
        lassign $w layer net x1 y1 x2 y2
        for {set bx [expr {int(floor(($x1 - 0.2) / 5.0))}]} {$bx <= int(floor(($x2 + 0.2) / 5.0))} {incr bx} {
            for {set by [expr {int(floor(($y1 - 0.2) / 5.0))}]} {$by <= int(floor(($y2 + 0.2) / 5.0))} {incr by} {
                dict lappend bins "$layer $bx $by" $n
            }
        }
        incr n
    }
    set bad {}
    dict for {key ids} $bins {
        set m [llength $ids]
        for {set i 0} {$i < $m} {incr i} {
            lassign [lindex $::wires [lindex $ids $i]] l na ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $m} {incr j} {
                lassign [lindex $::wires [lindex $ids $j]] l nb bx1 by1 bx2 by2
                if {$na eq $nb} continue
                set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0.0)}]
                set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0.0)}]
                if {hypot($dx, $dy) < 0.14 - 1e-6} {
                    lappend bad "$l: $na ($ax1 $ay1 $ax2 $ay2) and $nb ($bx1 $by1 $bx2 $by2)"
                }
            }
        }
    }
    if {[llength $bad] > 0} {
        puts "lakra_out: wire check: [llength $bad] clashes"
        foreach b [lrange [lsort -unique $bad] 0 19] { puts "  $b" }
        error "lakra_out: wires of two nets too close"
    }
}
check_wires

# ---------------------------------------------------------------- ports, in the schematic's order
proc port_at {name layer x y} {
    box values [g [expr {$x - 0.1}]] [g [expr {$y - 0.1}]] [g [expr {$x + 0.1}]] [g [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
port_at VDD metal1 [expr {$xl_vdd + 0.5}] $yvdd
port_at VSS metal1 [expr {$xl_vss + 0.5}] $yvss
port_at EN metal2 $xen 0.3
port_at IZ metal1 0.2 [dict get $busy IZ]
port_at VG metal1 0.2 [dict get $topy VG]
port_at RST metal2 [dict get $pins RST] 0.3
for {set b 0} {$b < 6} {incr b} { port_at T$b metal2 [dict get $pins T$b] 0.3 }
port_at RAMP metal2 $xl_ramp [expr {$ystrap + 0.8}]

# ---------------------------------------------------------------- output
lassign [leaf_size] W H
puts [format "lakra_out: %.2f x %.2f um (%.0f um2); array %d x %d units with the dummy ring (%d placed), x %.2f..%.2f, y %.2f..%.2f" \
    $W $H [expr {$W * $H}] [expr {$NC + 2}] $NGR $nunits $ax $axr $ay $ytop]
set rows {}
for {set r [expr {$NR - 1}]} {$r >= 0} {incr r -1} {
    set line {}
    for {set c 0} {$c < $NC} {incr c} {
        set w [dict get $role $r,$c]
        lappend line [dict get {IZ i RAMP o S0 0 S1 1 S2 2 S3 3 S4 4 S5 5 NB b} $w]
    }
    lappend rows [join $line ""]
}
puts "lakra_out: array rows, top to bottom (i input, o base, 0..5 trim group, b bias): [join $rows { }]"
write_leaf lakra_out
