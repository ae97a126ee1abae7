* lakra_amp: the amplifier that holds the output transistor's drain (IZ) at VHOLD, with its
* output referred to VDD. Hand-written.
*
* Job: INP = IZ (M4's drain), INN = VHOLD (the TIA pair's drain voltage, 0.40..0.50 V),
* OUT = VG, the gate line of the mirror's input and bias units (and, through the output stage's
* low-pass, of its output units). IZ up -> VG up -> mirror current down: negative feedback that
* holds IZ at VHOLD, so M4 runs at the V_DS of M7/M8.
*
* Topology: pfet_01v8_lvt input pair (wells on the pair's common source NT), nfet_01v8 mirror
* load, and a second stage XM6 (nfet_01v8, source VSS) whose drain current flows out of MD, a
* diode-connected pfet_01v8 (source VDD, gate = drain = OUT). MD turns the second stage's current
* into a V_SG referred to VDD: VG is a low-impedance node (11..20 kohm, mostly 1/gm(MD)) that follows
* VDD at 1 MHz, so every mirror unit, input and output alike, sees the same ripple-free V_SG
* (architecture, "Budgets", ripple). Nothing from OUT goes to a VSS-referred node but XM6's
* drain and the wires: omega x C(OUT to VSS) at 1 MHz is about 1 uS (about 150 fF: the wire
* estimates here, in lakra_out and in lakra, and XM6's drains) against gm(MD) 50..87 uS.
* Polarity: INP (IZ) on XM2, the pair's side at the mirror's output N1; INN on XM1, the diode
* side. INP up -> less current in XM2 -> N1 falls -> XM6 sinks less -> less current in MD ->
* V_SG falls -> OUT (VG) rises. So OUT follows INP: non-inverting, as the loop needs.
*
* Loop (read with benches/loopamp.sp; numbers at tt unless named): the mirror's 100 input units
* (gm_in = 29 uS in all) drive IZ, whose capacitance C_IZ (CI 10.8 pF plus the pair's gates,
* about 1 pF) integrates their current: the loop's first integrator. The pair (gm1 = 6.5 uS)
* drives N1, which carries RC + CC to VSS: a second integrator below the zero
* 1/(2 pi RC CC) = 80 kHz, a flat gain gm1 x RC above it. The output pole is MD's:
* gm(MD) / C(OUT) with C(OUT) about 1.2 pF (102 unit gates, MD, wires): 9.3 MHz at tt, 6.8 MHz
* at ss_cold, 12.4 MHz at ff_hot (loopamp prints it as p_vg_hz). Above the zero the loop
* crosses over on the IZ integrator at
*   f_c = gm1 x RC x (gm6 / gm(MD)) x gm_in / (2 pi C_IZ) = 0.55 MHz (0.36..0.72 MHz over the
* corners and crossings), so p_VG >= 10 f_c everywhere (at 4 f_c it would cost 14 deg).
* Further poles: the input units' cascodes (about 5 MHz at 20 nA), the pair's mirror N0
* (about 6 MHz, a doublet), N1's own capacitance against RC (above 10 MHz).
* Area: f_c / f_z must be about 7 for 60 deg with these poles, and f_z x f_c fixes the
* product C_IZ x CC (f_c / f_z = 2 pi f_c^2 C_IZ CC / (gm1 gm6/gm(MD) gm_in)); so a lower
* crossover costs area as its square, a higher one phase at the cascode and VG poles.
* CI 6 + CC 8 + CIN 1 tiles of cap_mim_m3_1 30 x 30 um: 15 tiles, 13,500 um2 (the previous
* Miller amplifier had 9). Sweeps (CI 3..6, CC 4..8, RC 3..5 segments, 7 corners): RC 4 / CC 6
* / CI 4 gave 0.9..1.3 MHz and 47..53 deg; RC 3 / CC 8 / CI 6 gives 60.4..65.9 deg, gain
* margin 16.4..19.1 dB, one 0 dB crossing (loopamp, 3 corners and 4 crossings).
* INN filter: VHOLD carries the core's supply ripple (-17 dB at 1 MHz at ss, 0 C and at the
* 1.62 V crossings) and the pair's gate capacitance couples IZ into VHOLD, where the core
* responds near 0.6 MHz: without the filter the loop made IZ follow VHOLD's ripple through CI
* (0.2 uA at 1 MHz, so 7 mV of ripple on every input unit's V_SG, -9 dB) and the core's
* response cost 8..13 deg of margin. RI (about 0.93 Mohm) and CIN (1.8 pF) to VSS low-pass INN
* at about 90 kHz: V_SG ripple -25..-37 dB at 1 MHz at every corner and crossing. No DC current
* flows in RI (a gate), so the hold point is VHOLD itself.
*
* Bias and current: tail one pfet_01v8 W 2 / L 2 at VBP, 1.0 uA (the core's contract unit),
* 0.5 uA a side; MD carries what the loop sets VG to: 16 x 0.31 uA = 5.0 uA at tt, 3.3 uA at
* ss_cold, 7.6 uA at ff_hot (loopamp prints it). Amplifier 6.0 uA at tt, at most 8.6 uA at
* ff_hot (budget: at most 15 uA). The amplifier no longer loads VBP with its second stage's
* eight source units (one tail unit where there were ten).
* Offset: |IZ - VHOLD| systematic -0.5 mV at tt, at most 1.5 mV (ff, 85 C, 1.62 V, passives
* high): N1 sits 0.05..0.08 V above N0, and the first stage's gain refers that to the input.
* With mismatch (ramp bench, 30 samples at tt): at most 2.9 mV. A 3 mV offset moves I(RAMP)
* by 0.013 % (M4's output conductance), so the offset is no slope term.
* Railed amplifier: VG cannot reach a rail (MD holds it at least a V_SG below VDD, XM6 at most
* pulls it to the V_SG that its current sets), so a railed loop shows at N1: N1 near VSS
* (XM6 off, no current in MD) or near NT (XM6 and MD at many times their current). The
* channel's check is |IZ - VHOLD| with N1 in a window (loopamp's op check: 0.3 V <= N1 <=
* NT - 0.05 V; N1 is 0.59..0.66 V at every corner and crossing).
*
* Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29) um, one finger each.
*
* Ports: VDD VSS; EN (in: 1.8 V CMOS, high on, low off); INP (in: IZ, M4's drain); INN (in:
* VHOLD, through the filter RI/CIN); OUT (out: VG, the mirror's gate line); VBP (in: the core's
* bias, one unit at the tail).
* Off state (EN low; VBP then sits near VDD, the core's diodes MBP1/MBP2 at zero current, so the
* tail XMT is off): MOU pulls OUT (VG)
* to VDD, so MD and every mirror unit on VG (and, through R_F, on VGF) sit at V_SG = 0; MN1D
* pulls N1 to VSS, so the second stage XM6 is off and CC (which would hold N1 near 0.6 V for
* milliseconds, XM6 sinking MD's current) is emptied through RC. N0 needs no switch: the
* diode XM3 holds it at the level where it carries what the (off) pair gives it, and XM4's
* drain sits at VSS with N1. EN_B comes from the static inverter MENP/MENN. No other device
* has its source on a rail: the pair's sources and wells are on NT.

.subckt lakra_amp VDD VSS EN INP INN OUT VBP

* ---- off state (EN low). EN_B from a static inverter: its input is a gate only; minimum W,
* L 0.5 (as in the core) so the half that is off leaks at the junction floor.
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MOU: OUT (VG) to VDD with EN low. It fights nothing once N1 is low (XM6 off); it charges
* VG's own 1.2 pF and, through R_F, C_F. Minimum W, L 0.5: on, it adds one small drain to VG
* (about 0.5 fF against 1.2 pF); off, its leakage goes into MD beside 3..8 uA.
XMOU OUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MN1D: N1 to VSS with EN_B high; empties CC through RC (140 kohm x 14.4 pF, 2 us). Minimum W,
* L 0.5: N1 is the first stage's high-impedance output, and its off-leakage there, divided by
* gm1 (6.5 uS), is the offset it adds.
XMN1D N1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Tail: one pfet_01v8 W 2 / L 2 at VBP, 1.0 uA (the core's unit). Half the previous tail:
* gm1 enters the crossover and the CI x CC product (header), not the offset.
XMT NT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INN filter: RI = 20 res_high_po_0p35 segments of 50 um (about 0.93 Mohm) and CIN, one
* cap_mim_m3_1 30 x 30 um tile (1.8 pF) to VSS: about 90 kHz (header, "INN filter").
XRI1 INN NI1 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI2 NI1 NI2 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI3 NI2 NI3 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI4 NI3 NI4 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI5 NI4 NI5 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI6 NI5 NI6 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI7 NI6 NI7 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI8 NI7 NI8 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI9 NI8 NI9 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI10 NI9 NI10 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI11 NI10 NI11 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI12 NI11 NI12 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI13 NI12 NI13 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI14 NI13 NI14 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI15 NI14 NI15 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI16 NI15 NI16 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI17 NI16 NI17 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI18 NI17 NI18 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI19 NI18 NI19 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRI20 NI19 INF VSS sky130_fd_pr__res_high_po_0p35 l=50
XCIN INF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Input pair: lvt, 8 fingers W 4 / L 8 a side (256 um2 a side), wells on NT. Sized for offset:
* the channel benches hold |IZ - VHOLD| to 5 mV in every mismatch sample; with the kit's LVT
* matching constant (10.9 mV um) the pair's offset sigma is 10.9 / sqrt(256) x sqrt(2) = 0.96 mV.
* Weak inversion at 0.06 uA a finger (gm/I about 13 /V). The gates add about 1 pF to INP
* (part of C_IZ) and to INF.
XM1_0 N0 INF NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_1 N0 INF NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_2 N0 INF NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_3 N0 INF NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_4 N0 INF NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_5 N0 INF NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_6 N0 INF NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_7 N0 INF NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_0 N1 INP NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_1 N1 INP NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_2 N1 INP NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_3 N1 INP NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_4 N1 INP NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_5 N1 INP NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_6 N1 INP NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_7 N1 INP NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mirror load: nfet W 8 / L 8 (64 um2: its offset, referred to the input by gm(mirror) /
* gm(pair), of order 1, adds about 1 mV sigma; W/L = 1 keeps N0 near 0.5..0.6 V so the pair
* keeps its V_SD at a 0.45 V common mode).
XM3 N0 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 N1 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Second stage: 4 x nfet W 2 / L 0.5 (W/L 16), sinking MD's 3.3..7.6 uA with N1 0.05..0.08 V
* above N0 (at W/L 4, N1 sat 0.14 V above N0 and the offset reached 4.3 mV at ff, 85 C,
* 1.62 V); short L keeps N1's capacitance small (N1's own pole stays above 10 MHz).
XM6_0 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6_1 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6_2 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6_3 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MD: the output diode, 16 x pfet_01v8 W 0.42 / L 0.5. Its V_SG is the units' (the loop sets
* it), so its current is a count of fingers times a current density that the loop does not
* care about: no accuracy term, only the current budget and the VG pole. Narrow fingers
* carry 1.6x the current per square of W 4 (the kit's narrow-width threshold shift), so a
* short narrow finger gives the most gm for its gate: 0.31 uA and gm/I 13.6 at tt, 1 fF of
* gate. Unit-sized diodes (W 0.42 / L 5, 9 fF for 20 nA) would put the VG pole at 2..5 MHz;
* W 4 / L 1 fingers carry 0.17 uA each at 15 fF. 16 fingers: gm(MD) 68 uS,
* VG pole 9.3 MHz at tt (6.8 at ss_cold).
XMD_0 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD_1 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD_2 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD_3 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD_4 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD_5 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD_6 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD_7 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD_8 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD_9 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD_10 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD_11 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD_12 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD_13 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD_14 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD_15 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Compensation at N1, to VSS only (never from OUT to a VSS-referred node, which would hold VG
* against VSS at 1 MHz again): RC = three res_high_po_0p35 segments of 50 um (about 140 kohm)
* in series with CC = eight cap_mim_m3_1 30 x 30 um tiles (14.4 pF). CI: six tiles (10.8 pF)
* from INP (IZ) to VSS, the loop's integrating node.
XRC1 N1 NR1 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRC2 NR1 NR2 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRC3 NR2 NC VSS sky130_fd_pr__res_high_po_0p35 l=50
XCC1 NC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC2 NC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC3 NC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC4 NC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC5 NC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC6 NC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC7 NC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC8 NC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI1 INP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI2 INP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI3 INP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI4 INP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI5 INP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI6 INP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire load estimate: VG runs along the mirror row
CW1 OUT VSS 20f
* wire load estimate: input lines
CW2 INP VSS 5f
CW3 INN VSS 5f
.ends lakra_amp
