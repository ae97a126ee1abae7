# Lakra: design notes

The derivations behind the blocks' sizes, a section a block. The block files keep short
reasons beside their devices; the reasoning, the equations and the sweeps that chose a size
are here. Numbers are the schematic's, from the bench runs made when the block was sized
(their records in docs/notes.md), unless a run is named; the drawn leaves' extracted figures,
with their runs, are in the datasheet and the README. The reference core's three leaves
(lakra_core_array, lakra_core_tia, lakra_core_bias) still carry their derivations in their
own files.

## lakra_out: output stage

The block (spice/lakra_out.spice, typed out by spice/gen_lakra_out.py) turns the reference
core's current into the ramp. A PMOS cascode mirror copies I_ZTC from its input branch, which
the amplifier lakra_amp keeps at IZ = VHOLD by driving the gate line VG, into C_R; a 94 + 6-bit
binary steered DAC sets how many units feed C_R:

    I_unit = I_ZTC / N_IN,   I_RAMP(code) = I_unit (B + code) = I_ZTC (94 + code) / 100,
    slope  = I_RAMP / C_R,   code = T5..T0.

Every unit (input, base, trim and bias alike) is one source device MS and, except the bias
units, one cascode MC, each its own instance, so that each draws its own mismatch.

### Source device

The matched device is a pfet_01v8, not a pfet_01v8_lvt: the kit's matching constants are
A_VT = 5.86 mV um for pfet_01v8 against 10.9 mV um for the LVT device (models_global,
"Matching constants"). At I_unit = 20 nA a pfet_01v8 of L = 5 um needs V_SG = 0.86 V (ff, 85 C)
to 1.00 V (ss, 0 C), so VG sits 0.55..1.1 V at every corner; the amplifier's diode MD takes the
same V_SG.

W is the kit minimum and L = 5 um because of what VG carries: about 262 such gates at about 9 fF
each in saturation, which must stay near 2.5 pF for the amplifier; behind the filter R_F only the
102 input and bias gates load VG and set its pole (lakra_amp). A longer L, for deeper strong
inversion, would cost 2.2 fF per um of L and unit on VG. At 20 nA the device runs at
g_m/I_D of about 15 /V (V_dsat about 0.09 V), moderate to strong inversion, and

    sigma(V_T) = A_VT / sqrt(W L) = 5.86 mV / sqrt(2.1 um^2) = 4.0 mV,

about 6 % of a unit's current; with 100 input and 126 output units (code 32) the mirror ratio's
sigma is about 0.8 %.

### Cascode and its bias

The cascode is a pfet_01v8_lvt (V_SG about 0.2..0.55 V at 20 nA), wide and short (0.84 / 2 um)
for a small V_SG, so that

    VCAS = VDD - V_SD(MS) - V_SG(MC)

leaves RAMP room up to 0.85 V at ss, 0 C, 1.62 V; L = 2 um keeps its own r_o and g_m r_o high, so
a unit's output resistance stays far above 10 Gohm.

VCAS comes from two bias units (source devices on VG, so the bias tracks I_ZTC) feeding the NMOS
diode MNB1 (nfet_01v8 0.42 / 4); MNB2 copies that current out of the PMOS diode MPD0
(pfet_01v8_lvt 0.42 / 20). MPD0 is long and narrow, so its V_SG is the cascode's V_SG plus a
source-device headroom of about 0.25 V, and tracks the cascode's threshold over process and
temperature:

    VCAS = VDD - V_SG(MPD0).

### Trim steering: dump switches at the cascodes' sources

Every trim unit is a base unit in form, its cascode's drain on RAMP. The source nodes (source
device's drain, cascode's source) of group b's 2^b units are joined into one node S_b, and one
dump switch a group, MB_b (nfet_01v8, 0.42 / 1), ties S_b to VSS; its gate is TB_b = not T_b,
from one inverter a bit. With T_b high MB_b is off and the group works as base units into RAMP;
with T_b low MB_b pulls S_b to about 0 V (6.9 mV for group 5 at tt, operating point of the whole
channel with the drawn leaf extracted, code 0), the group's cascodes turn off and its units'
current flows to VSS. A unit never switches off. The cascodes stay off while dumped: RAMP, their
source then, rises at most 0.12 V above their gate (VCAS 0.734 V at ss, 0 C, 1.62 V, RAMP at
0.85 V: headroom bench, drawn leaf). No switch lies between a cascode and RAMP, so the wiring on
RAMP no longer changes with the code; what still does is each group's coupling from S_b to RAMP,
which loads RAMP only while the group is dumped (while it is on, the coupled current returns
through its cascode), and is kept small in the layout (below).

The switch is an NMOS because its off state is then held by V_GS = 0: 2.6..8.2 pA at 85 C with
1.5 V across (tt, ff, ss, fs, sf; the device alone in ngspice), where a PMOS dump switch would be
held off only by VDD - S_b, about 0.3 V. On, it carries at most 32 x 20 nA at a few mV. One
switch a group rather than a unit keeps the device count (and the channel's transients) small.

A code change swings S_b by about 1.5 V (0 V dumped, 1.497 V on at tt). That kicks VGF through
the source devices' drain-gate capacitance and the S_b-VGF wiring, and VCAS through the
cascodes' gates, and I(RAMP) then settles with R_F C_F. The trim code is static; after a change
from 0 to 63 or back, I(RAMP) is within 0.01 % of its settled value after 35 us at tt and 41 us
at ss_cold (trimsettle bench, TS in the datasheet).

### Trim DAC

B = 94 base units, inside the window 93.5 < B <= 94.5 of the architecture's "Trim" paragraph
(design review R6), and binary groups of 1, 2, 4, 8, 16 and 32 units; N_IN = 100 input units, so
I_unit = I_ZTC / 100 = 20 nA at tt and the mirror ratio is a count of units.

### Ramp capacitor and reset

C_R is 9 cap_mim_m3_1 tiles of 30 x 29.9 um (the kit's generator draws at most 30 x 30 um),

    C = 2.0 fF/um^2 (w + 0.15)(l + 0.15) per tile, about 16.3 pF in all,

chosen so that the code-32 slope is about 2 % below 0.15625 V/us at tt (the ramp bench read
0.153 V/us on the schematic). The reset switch MRST (nfet_01v8, W 6 / L 0.35) has R_on of about
0.2 kohm at 1.62 V, so RAMP stays under 1 mV with up to 3.8 uA of ramp current flowing into it
while RST is high, and its channel charge (about 10 fC) is small against 16 pF. It is driven from
RST through two inverters, so RST high shorts C_R (design review R11).

### Ripple filter R_F, C_F

In the first cut the amplifier held VG against VSS above its loop's crossover, so 20 mV of
1 MHz VDD ripple moved every source device's V_SG by nearly 20 mV: at g_m/I_D of about 15 that is a
30 % current ripple on RAMP (ripple bench 3.6 LSB against the ripple_mid row's 1). The output
units (base and trim) therefore take their gates from VGF, a low-pass of VG referred to VDD:
R_F from VG to VGF and C_F from VGF to VDD. At DC no current flows in R_F, so VGF = VG and the
mirror ratio is untouched; above the corner VGF follows VDD. The input units (the amplifier's
loop) and the cascode bias stay on VG.

Since the amplifier's output is a diode on VDD, VG itself now follows VDD (loopamp: the input
units' V_SG carries -25..-37 dB of the supply at 1 MHz), and VGF -36..-38 dB. The filter is kept
for what VG still carries and the output units must not: the amplifier's own noise and the core's
residual ripple within the loop's band (0.36..0.72 MHz), which VGF cuts to 23 kHz (the ramp
integrates the output units' current, so their gate noise is the slope's); and the kicks of RST
and the trim switches through the output cascodes, which C_F holds, so that VG (an 11..20 kohm
node) and the loop's input units get them only through R_F. Seen from VG, R_F is in series with
C_F to VDD: at the crossover 1.6 uS against g_m(MD) of 50..87 uS, so it adds no loop phase.

    R_F = 8 x 80 um res_high_po_0p35, about 640 kohm;
    C_F = 5 cap_mim_m3_1 tiles of 30 x 30 um, about 9.2 pF, plus the output units' own gate
          capacitance, about 1.4 pF, mostly to VDD;
    f_c = 1 / (2 pi R_F C_F), about 23 kHz: about 1/40 of VG's ripple at 1 MHz;
    kT/C on VGF about 20 uV rms, 0.03 % of I_RAMP.

### Off state

With EN low the block needs no switch of its own: every device whose source sits on a rail has
its gate driven off by a neighbour. lakra_amp pulls VG to VDD, so the input and bias units sit at
V_SG = 0, and VGF follows VG to VDD through R_F (C_F is referred to VDD, so once charged it holds
VGF at VDD and draws nothing): the base and trim units are off. The cascode bias then gets no
current: MNB1 and MPD0 are diodes and settle at the off bias units' leakage, so MNB2 and MPD0
carry only that. The trim and reset inverters have static CMOS inputs (T0..T5 from the
controller's registers, RST held high by the controller while EN is low), and RST high keeps C_R
shorted by MRST, so RAMP sits at VSS. When EN rises, VGF settles from VDD through R_F with the
time constant R_F C_F, about 7..9 us; the wake's budget counts it (architecture, "Power-down").

### Layout (layout/lakra_out.tcl)

The 259 units (100 input, 94 base, 63 trim, 2 bias) form one array of 7 columns by 37 rows in a
ring of dummy units (every terminal on VDD). A unit's source device and cascode sit side by side
in one row. Every placement is point-symmetric about the array's centre: trim group 0's unit is
the centre, and every other kind comes in pairs mirrored through it, so each trim group, the
input units and the base units have their centroid at the centre. The small groups (1, 2, 4 and 8
units) and the bias units sit in the centre column about the centre; the input units alternate
with the output units along the rows. Each column carries its gate lines on metal2 (VG and VGF
over the sources, near the two ends of their gate strips, VG's at metal2's minimum width; VCAS
over the cascodes) and one drain track for each drain net in it, and one for each trim group's
source node S_b. The base and trim units' cascodes are drawn without metal1 on their drain pads
(the kit generator's viasrc 0), so that a trim unit's source strip can pass below the pad.

RAMP is shielded on both sides: in each column a VSS track runs between the IZ and RAMP tracks
and a wide one (1 um) between RAMP's and the trim groups' tracks, and a third VSS track follows
the column's last trim-group track, so that the next column's VG and VGF lines do not face it;
the other drains reach their tracks on li, passing under the tracks and shields on their way.
Below the array, a band of metal1 lines gathers the tracks (NB, S0..S5, a VSS line, RAMP, a VSS
line, IZ). The extracted layout carries 3.6 fF from IZ to RAMP (`signoff extract
signoff/out.toml lakra_out`), about 0.6 nA into the mirror's input while the ramp rises. Below
that band, one slice under each column: the first, under the leftmost column, holds the reset
inverters and MRST; each of the others a bit's inverter and, beside it in the nfet row, its
group's dump switch, groups 0..3 under the centre column (where all their units are) and its
neighbours, so their lines in the band stay short. The trim and reset pins enter from the
bottom edge.
A VSS line closes the digital band, so no digital line comes near RAMP, VG, VGF or IZ. Above the
array, the VDD, VGF, VCAS and VG buses (VCAS between VGF and VG) and the diode MPD0; left of it,
MNB1 and MNB2; right of it, R_F.

A group's coupling from S_b to RAMP loads RAMP while the group is dumped, so the layout keeps it
small. A trim unit's drain reaches RAMP's track on li as a base unit's does; its source node
leaves on a metal1 strip below its cascode and then on li under the tracks to its group's
track, so that it crosses RAMP only at RAMP's own track, where a metal1 plate on the VSS shield
lies between them, and VSS li lines run beside it where the drains' li of its row and the row
below would face it. The trim groups' tracks lie right of the wide shield, so no other unit's
drain crosses them. In the bus band RAMP's line lies above the trim groups' lines and MRST's
RAMP stubs rise left of them, so no RAMP track or stub crosses a trim group's line (the script
checks it); where the groups' tracks cross RAMP's line on their way down, RAMP passes under them
on li with a metal1 plate of the VSS line between. On the same extraction, S0..S5 couple 0.050,
0.093, 0.182, 0.328, 0.700 and 1.377 fF to RAMP (of 13.6, 15.3, 21.5, 29.5, 98.1 and 139.9 fF in
all): about 0.04 fF a unit, the same for each unit (the cascode's own source-drain fringe and
its strip; 0.031..0.045 fF by its neighbours), and at most 0.073 fF a group in its tracks,
line, stub and switch (Magic's extraction of a scratch copy with each unit's strip cut short of
its group's track). The couplings change C(RAMP) by at most 0.05 fF between neighbouring codes.
S_b also couples about 0.084 fF a unit to VGF (the source device's drain pad beside its VGF gate
strip) and 0.44 fF a unit to VCAS (its strip over the cascode's gate), which the code-change
kicks above include, and nothing to VG (0.014 fF, S5).

What still moves C(RAMP) with the code is each group's source node: while the group is on,
S_b follows RAMP by about 1/(g_m r_o) of its cascodes (1/126 for one unit at tt: the device alone
in ngspice), so its capacitance (the cascodes' gates and the wiring above, 14..140 fF) loads the
ramp by about a hundredth of itself; and neighbouring groups' tracks, side by side in the
columns, couple to each other, which loads nothing while both are on. The trimdac bench reads
C(k) = I(k) / s(k) at the codes it measures (CI10 in the datasheet): the groups bring 0.19 to
3.2 fF, about 0.1 fF a unit, and groups 4 and 5 together 0.5 fF less than apart; C(RAMP) spans
6.2 fF over the 64 codes at tt, so the largest slope step is 0.798 % (the mirror ratio alone:
0.797 %).
The source node of one base unit (the one nearest the centre) is
labelled s_o0, the schematic's name for it, so benches that probe it find it in the extracted
netlist.

C_R (one 3 x 3 generator block, bottom plate VSS) and C_F (blocks of 3 and 2 tiles, bottom
plate VDD) cover the cell: every device and wire lies under them on li, metal1 and metal2, none
on metal3. Their top plates join on metal4 straps outside the blocks (RAMP below C_R, VGF above
C_F); their bottom plates join on metal3 across the gaps (C_R's across all of them) and reach
the rails through via2 there. No RAMP track lies under the gap between the two blocks. The cell
is 164.3 x 97.8 um, 16,056 um^2 (the drawn layout: `make layout-lakra_out`, and the lvs figure
lakra_out.area_um2 of `signoff run signoff/out.toml`); the dump switches' steering and its
shields widened the array from 117.8 to 127.0 um, still under the blocks.

RAMP couples 1.8 fF to VGF on the same extraction, so each reset edge of RAMP kicks VGF by about
0.15 mV, which R_F C_F lets decay. Nearly all of it is Magic's way of extracting a MIM top plate:
it couples to the poly and diffusion below as if the bottom plate's metal3 were not there (a
single tile over ten source devices extracts 28 aF to each gate, with or without a metal2 sheet
between), and the output units' gates under C_R collect it. The bottom plate shields them in
fact; the simulation of the extracted leaf carries the coupling all the same.

VG carries 312.4 fF on the extracted layout (the same extraction: 140.6 fF to VDD, 78.5 fF to
VGF, 78.4 fF to VSS). About two thirds of it is the 102 input and bias units' own gate electrodes, about
2 fF a unit: the poly and metal1 gate-contact strip along each 5 um gate, to the well, and about
0.4 fF to the gate of the unit above or below, mostly an output unit on VGF. VG's own wiring, its
seven metal2 lines under C_R's bottom plate and its bus, was about 104 fF of it on the layout
before the dump switches (extracted by Magic with those units' gate vias left out); the lines
are unchanged.

## lakra_amp: two-stage amplifier

The amplifier holds the output transistor's drain (IZ) at VHOLD, so that M4 runs at the V_DS of
M7/M8. INP = IZ (M4's drain), INN = VHOLD (the TIA pair's drain voltage, 0.40..0.50 V), OUT = VG,
the gate line of the mirror's input and bias units (and, through the output stage's low-pass,
of its output units). IZ up -> VG up -> mirror current down: negative feedback that holds IZ at
VHOLD.

### Topology and polarity

An lvt PMOS input pair (pfet_01v8_lvt, wells on the pair's common source NT) on an nfet_01v8
mirror load, and a second stage XM6 (nfet_01v8, source VSS) whose drain current flows out of
MD, a diode-connected pfet_01v8 (source VDD, gate = drain = OUT). MD turns the second stage's
current into a V_SG referred to VDD: VG is a low-impedance node (11..20 kohm, mostly 1/gm(MD))
that follows VDD at 1 MHz, so every mirror unit, input and output alike, sees the same
ripple-free V_SG (architecture, "Budgets", ripple). Nothing from OUT goes to a VSS-referred node
but XM6's drain and the wires: at 1 MHz,

    omega C(OUT to VSS) ~ 2 pi x 1 MHz x 150 fF ~ 1 uS   against   gm(MD) = 50..87 uS,

where about 150 fF is the wiring on VG (in this leaf, in lakra_out and in lakra) and XM6's drains.

INP (IZ) drives XM2, the pair's side at the mirror's output N1; INN drives XM1, the diode side.
INP up -> less current in XM2 -> N1 falls -> XM6 sinks less -> less current in MD -> V_SG falls
-> OUT (VG) rises. So OUT follows INP: non-inverting, as the loop needs.

### Loop and poles

Numbers at tt unless named; benches/loopamp.sp measures them. The mirror's 100 input units
(gm_in = 29 uS in all) drive IZ, whose capacitance C_IZ (CI, 10.8 pF, plus the pair's gates,
about 1 pF) integrates their current: the loop's first integrator. The pair (gm1 = 6.5 uS)
drives N1, which carries RC + CC to VSS: a second integrator below the zero

    f_z = 1 / (2 pi RC CC) = 80 kHz,

and a flat gain gm1 RC above it. The output pole is MD's, gm(MD) / (2 pi C(OUT)) with C(OUT)
about 1.2 pF (102 unit gates, MD, wires): 9.3 MHz at tt, 6.8 MHz at ss_cold, 12.4 MHz at ff_hot
(loopamp prints it as p_vg_hz). Above the zero the loop crosses over on the IZ integrator at

    f_c = gm1 RC (gm6 / gm(MD)) gm_in / (2 pi C_IZ) = 0.55 MHz   (0.36..0.72 MHz over the
                                                                  corners and crossings),

so p_VG >= 10 f_c everywhere (at 4 f_c it would cost 14 deg). Further poles: the input units'
cascodes (about 5 MHz at 20 nA), the pair's mirror node N0 (about 6 MHz, a doublet), and N1's
own capacitance against RC (above 10 MHz).

### Area

With these poles, f_c / f_z must be about 7 for 60 deg, and f_z f_c fixes the product C_IZ CC:

    f_c / f_z = 2 pi f_c^2 C_IZ CC / (gm1 (gm6 / gm(MD)) gm_in),

so a lower crossover costs area as its square, a higher one phase at the cascode and VG poles.
CI 6 + CC 8 + CIN 1 tiles of cap_mim_m3_1 30 x 30 um: 15 tiles, 13,500 um2 of capacitor (the
earlier Miller amplifier had 9). Sweeps over CI 3..6, CC 4..8 and RC 3..5 segments at 7 corners:
RC 4 / CC 6 / CI 4 gave 0.9..1.3 MHz and 47..53 deg; RC 3 / CC 8 / CI 6 gives 60.4..65.9 deg,
a gain margin of 16.4..19.1 dB and one 0 dB crossing (loopamp, 3 corners and 4 crossings, on the
schematic with wire-load estimates).

### INN filter

VHOLD carries the core's supply ripple (-17 dB at 1 MHz at ss, 0 C and at the 1.62 V
crossings), and the pair's gate capacitance couples IZ into VHOLD, where the core responds near
0.6 MHz. Without a filter the loop made IZ follow VHOLD's ripple through CI (0.2 uA at 1 MHz, so
7 mV of ripple on every input unit's V_SG, -9 dB), and the core's response cost 8..13 deg of
margin. RI (20 res_high_po_0p35 segments of 50 um, about 0.93 Mohm) and CIN (1.8 pF) to VSS
low-pass INN at

    f = 1 / (2 pi RI CIN) ~ 90 kHz:

the V_SG ripple is then -25..-37 dB at 1 MHz at every corner and crossing. No DC current flows in
RI (it feeds a gate), so the hold point is VHOLD itself.

### Bias and current

The tail is one pfet_01v8 W 2 / L 2 at VBP: 1.0 uA (the core's contract unit), 0.5 uA a side.
MD carries what the loop sets VG to: 16 x 0.31 uA = 5.0 uA at tt, 3.3 uA at ss_cold, 7.6 uA at
ff_hot (loopamp prints it). The amplifier draws 6.0 uA at tt and at most 8.6 uA at ff_hot
(budget: at most 15 uA). It no longer loads VBP with its second stage's eight source units (one
tail unit where there were ten).

### Offset

Systematic |IZ - VHOLD| is -0.5 mV at tt and at most 1.5 mV (ff, 85 C, 1.62 V, passives high):
N1 sits 0.05..0.08 V above N0, and the first stage's gain refers that to the input. The pair's
random offset, with the kit's lvt matching constant (10.9 mV um) and 256 um2 a side, is

    sigma = 10.9 mV um / sqrt(256 um2) x sqrt(2) = 0.96 mV,

and the mirror (64 um2 a side), referred to the input by gm(mirror) / gm(pair) of order 1, adds
about 1 mV. With mismatch (ramp bench, 30 samples at tt) the offset is at most 2.9 mV. A 3 mV
offset moves I(RAMP) by 0.013 % (M4's output conductance), so the offset is no slope term.

### Railed amplifier

VG cannot reach a rail: MD holds it at least a V_SG below VDD, and XM6 at most pulls it to the
V_SG that its current sets. A railed loop therefore shows at N1: N1 near VSS (XM6 off, no
current in MD) or near NT (XM6 and MD at many times their current). The channel's check is
|IZ - VHOLD| with N1 in a window (loopamp's operating-point check: 0.3 V <= N1 <= NT - 0.05 V;
N1 is 0.59..0.66 V at every corner and crossing).

### Off state

With EN low, VBP sits near VDD (the core's diodes MBP1/MBP2 at zero current), so the tail XMT is
off. MOU pulls OUT (VG) to VDD, so MD and every mirror unit on VG (and, through R_F, on VGF) sit
at V_SG = 0. MN1D pulls N1 to VSS, so the second stage XM6 is off, and CC, which would otherwise
hold N1 near 0.6 V for milliseconds with XM6 sinking MD's current, is emptied through RC
(140 kohm x 14.4 pF = 2 us). N0 needs no switch: the diode XM3 holds it where it carries what
the (off) pair gives it, and XM4's drain sits at VSS with N1. EN_B comes from the static
inverter MENP/MENN. No other device has its source on a rail: the pair's sources and wells are
on NT.

### Layout

layout/lakra_amp.tcl draws the leaf (architecture, "Every leaf drawn"). The 15 MIM tiles form
one array of 5 columns by 3 rows whose bottom plates are one VSS metal3 sheet; every device sits
under it, wired in li, metal1 and metal2 only, and VSS reaches the sheet through via2 only in
the gaps between capm tiles. The input pair is two rows of ten lvt units, D A B B A A B B A D
over D B A A B B A A B D (both halves on one centroid), in one n-well on NT; the mirror is
D A B B A D (XM3 and XM4 each as two W 4 / L 8 instances) under the pair, on the same ring
lines; the 16 MD units are one row with a dummy at each end. The enable switches sit at the
MD row's right, away from INP, INF and the pair; EN and ENB run only there.

## lakra_cmp: comparator

The comparator is continuous-time: OUT (CMP) rises when INP (RAMP, high impedance) passes INN
(VIN, through 1 kohm). It has no clock, no latch and no hysteresis. A chain of three
resistor-loaded PMOS preamplifiers (S1, S2, S3) feeds a PMOS pair with an NMOS mirror (SC),
which turns the difference into one high-gain node E; an NMOS common-source stage (M9, one
bias unit as its load) drives F, and an inverter drives OUT.

    INP,INN -> S1 (LVT pair, well on CS1, R loads) -> A1,B1 (~0.2 V)
            -> S2 (LVT pair, R loads)              -> A2,B2 (~0.26 V)
            -> S3 (LVT pair, R loads)              -> A3,B3 (~0.26 V)
            -> SC (pfet_01v8 pair, NMOS mirror)    -> E
            -> M9 (NMOS CS, one bias unit as load) -> F -> inverter -> OUT

### Why this chain

**Input range.** The input must work from 0 V up to at least 0.85 V at ss, 0 C, 1.62 V
(design review R3). S1 is therefore a pfet_01v8_lvt pair with its n-well on its common source
CS1, so that no body effect lifts its V_SG (about 0.46 V at tt, 0.60 V at ss 0 C, 0.27 V at
ff 85 C). Its loads are res_high_po resistors to VSS that hold A1 and B1 near 0.2 V, low
enough for the pair to stay in saturation with INP at 0 V; an NMOS diode load (V_GS 0.6 to
0.75 V) would not.

**Delay at the ramp's slope (0.156 mV/ns).** A gain of about 3 per resistor-loaded stage, with
poles at 100 to 200 MHz, is close to the delay optimum for a chain. Three stages give about
28 V/V ahead of SC, so SC sees a 4.4 mV/ns ramp and its small devices slew E in a few ns.

**Delay against input common mode (0.2 against 0.6 V).** Only S1 sees the common mode. Its tail
is eight L = 2 um units (a high output resistance) and its loads are linear, so its gain and
pole stay put. S2 to SC run at a fixed common mode.

**S2 and S3 bodies at VDD.** At ff, 85 C the LVT threshold at short L is so low (about 0.1 V
with the body on the source) that V_SD = V_SG left the pair in triode (gain 1.4). With the body
at VDD, the body effect raises V_SG to about 0.3 V there. The architecture fixes the well on
its source only for the input pair.

**SC.** SC is a pfet_01v8 pair (V_SG about 1 V). With its inputs near 0.26 V its sources sit
near 1.3 V, above the NMOS mirror's 0.65 to 0.78 V diode, and its tail keeps at least 0.28 V
at ss, 0 C, 1.62 V. Minimum-size SC and M9 devices keep E's capacitance low: that is the main
speed lever: on the drawn leaf each fF of wiring on E costs about 1 ns of delay at tt (the
extracted tt deck of signoff/cmp.toml, rerun with E's parasitic capacitors removed). Their
mismatch is divided by about 28 when referred to the input.

**PSRR.** Every stage is differential and referred to VSS. The tails are VBP units from VDD,
so VDD ripple moves only common modes.

### Bias contract

VBP comes from the core. A pfet_01v8 W = 2 / L = 2 with its source at VDD and its gate at VBP
carries 1.0 uA (+-30 % over the corners) when saturated. Every tail and load here is one such
unit, repeated (no scaled copies): S1 8, S2 4, S3 4, SC 4 and F's load 1, 21 units in all,
about 20 uA from VDD (F's load conducts only while F is low).

### Off state

With EN low, VBP sits near VDD (the core's diodes MBP1/MBP2 carry no current), so all 21 bias
units are off. The resistor loads take A1 to B3 to VSS, and the pairs' sources float on their
off tails. What is left is the output. With XTL off nothing holds F; E, no longer driven by SC,
would float on its own capacitance, and E high would turn M9 on, pull F low and raise CMP. So
MFU pulls F to VDD, and the output inverter holds OUT (CMP) low: the controller's input never
floats. MED pulls E to VSS, so M9 is off and does not fight MFU. G needs no switch: the diode
MNG holds it at the level of the off tail's leakage, and MNE's drain E is at VSS. EN_B comes
from the static inverter MENP/MENN.

### Operating point

Balanced inputs at 0.4 V, bias stand-in (benches/cmp.sp), schematic with the wire-load
estimates of the time (the table as it stood in the block's header before it was drawn):

| node | tt 1.8 V 27 C | ss 1.62 V 0 C | ff 1.98 V 85 C |
|---|---|---|---|
| CS1 | 0.86 | 1.00 | 0.67 |
| A1/B1 | 0.20 | 0.19 | 0.22 |
| A2..B3 | 0.26 | 0.25 | 0.28 |
| CSC | 1.28 | 1.33 | 1.17 |
| G = E | 0.72 | 0.78 | 0.65 |

### Netlist conventions

Junction areas are ad = as = W x 0.29 and pd = ps = 2 (W + 0.29) per finger. Matched devices are
repeated instances, one per finger or unit, with no m=. The leaf carries no wire loads: the drawn
layout's extraction brings them (signoff/cmp.toml).

### Layout

layout/lakra_cmp.tcl draws the leaf in five columns over a channel of metal4 buses. S1's 16
fingers sit in two stacks of ten (dummies at the ends), D P N N P P N N P D and
D N P P N N P P N D, common-centroid, with R1 above them. S2 and S3 are two stacks that share
the A2/B2 tracks between them, and R2/R3 is one resistor array, D R2P R3N D R3P R2N D. Next
come the SC pair (two units, no dummies) with the NMOS stage and the off-state devices, and
then the 20 tail units in one stack. Each stage's two outputs run with a quiet line between them (a common source, VDD or
a VSS shield), and no stage's input runs beside its own output: on the first cut these
couplings tripled the delay. E and G are short metal2 lines, 0.5 um outside the small units'
rings and 2 um apart, and MCE is only the well spacing from MED, M9 and MNE. F's and ENB's
points are all on the far side of the misc stack from E, so no F wire adds to M9's Miller
capacitance. On the extracted leaf (signoff run on signoff/cmp.toml) the delay is 16.3 ns at
tt against the schematic's 8.1 ns. Removing one pair's parasitic capacitors at a time from that
extracted tt deck saves 2.1 ns (A1/B1), 2.0 ns (A2/B2) and 1.6 ns (A3/B3): the long tracks of
the 57 um S1 and S2 stacks hold most of the difference, E's 2.3 fF another 2.2 ns. The digital nets (EN,
ENB, F, OUT) stay inside the misc column, away from INP and INN.
