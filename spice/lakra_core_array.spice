* lakra_core_array: the reference core's matched devices, the leaf drawn in layout/. Hand-written.
* Sizes and reasons: spice/lakra_core.spice (the core's header). No wire loads: the layout's
* extraction brings them.
* Ports: VSS; VBB (the PNP bases, driven by lakra_core_tia); VX (MP1's drain: top of R_XA, gate of
* M4R); VREF (tap between R_XA and R3A: gate of M4 and MVBP, the core's output); T2 (MP2's drain:
* top of R_XB); IZ (M4's drain); VHOLD (M7's drains); D8 (M8's drains); VBP (MVBP's drain);
* D4R (M4R's drain, cascoded in lakra_core_tia); D8C (M8C's drains, cascoded in lakra_core_tia).
* Inner nodes: A (Q1's emitter, M7's gates), B (M8's and M8C's gates), E2 (Q2's emitters), T2M,
* VXF (M4R's filtered gate).
* Row of the unit cell (nfet_01v8 W 3.2 / L 20, each its own instance, common-centroid in the
* layout plan): M4 x 1, M7 x 8, M8 x 8, M8C x 2, M4R x 1, MVBP x 1 (21 units, dummies at the ends).
* Resistors: res_high_po_0p35 throughout (one width, so the kit's width terms cancel in the
* ratios); R1, R3 and R_X of one 17.5 um segment, so their ratios are counts at every corner and
* temperature (the kit's head resistance has no temperature coefficient and its own corner).
.subckt lakra_core_array VSS VBB VX VREF T2 IZ VHOLD D8 VBP D4R D8C
* ---- output transistor: the ZTC device, one unit of the cell
XM4 IZ VREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
* ---- TIA pair, 8 units a side (8 x 64 um2: the pair's offset reaches VREF amplified; 8 units
* also raise gm8 so the PMOS load's offset referred to the pair is halved against 4 units)
XM7_0 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7_1 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7_2 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7_3 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7_4 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7_5 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7_6 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7_7 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_0 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_1 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_2 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_3 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_4 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_5 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_6 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_7 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
* ---- second loop's copy of M8: 2 units at M8's gate B, drains cascoded to VHOLD's level (MCZ);
* the loop sets their current to I(M4R) / 2 (MDZ : MPZ = 12 : 6), so it sets M8's current density
* (about 1.1 uA a unit, 0.55 of M4's). Two units, not four: the second loop's gain halves, which
* its phase margin needs (four: 35 deg at tt)
XM8C_0 D8C B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8C_1 D8C B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
* ---- the loop's reference copy of M4: one unit with its gate at VX = VREF + I_P R_X (0.18 V
* above VREF), drain cascoded to VHOLD's level (MCR). Overdriven, its gm/I is 4.0 /V against
* M8C's 8.6 /V: the positive path's gain G = 0.47 (core header). Its gate through RG (20 x 30 um,
* ~570 kohm) and CXF (cap_mim_m3_1 20 x 20 um, ~0.8 pF): a pole near 350 kHz in the positive
* path only, so it is slower than the negative path (faster, the difference of the two paths
* has a right-half-plane zero under the crossover); no DC current flows in RG
XM4R_0 D4R VXF VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XRG0 VX RG_1 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG1 RG_1 RG_2 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG2 RG_2 RG_3 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG3 RG_3 RG_4 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG4 RG_4 RG_5 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG5 RG_5 RG_6 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG6 RG_6 RG_7 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG7 RG_7 RG_8 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG8 RG_8 RG_9 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG9 RG_9 RG_10 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG10 RG_10 RG_11 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG11 RG_11 RG_12 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG12 RG_12 RG_13 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG13 RG_13 RG_14 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG14 RG_14 RG_15 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG15 RG_15 RG_16 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG16 RG_16 RG_17 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG17 RG_17 RG_18 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG18 RG_18 RG_19 VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XRG19 RG_19 VXF VSS sky130_fd_pr__res_high_po_0p35 l=30.0
XCXF VXF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* ---- VBP: an M4 unit at VREF (2.0 uA) into two pfet diodes, 1.0 uA per W 2 / L 2 unit: the
* amplifier's and comparator's tail bias (outside both loops)
XMVBP VBP VREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
* ---- bipolar pair, collectors on VSS: Q1 one unit, Q2 eight (3 x 3 array, Q1 in the centre)
XQ1 VSS VBB A sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_0 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
* ---- R_XA / R_XB: 14 x 17.5 um each (~230 kohm): VX - VREF = I_P R_X, the reference copy's
* overdrive (R_XB keeps the B branch equal to the A branch)
XRXA0 VX RXA_1 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXA1 RXA_1 RXA_2 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXA2 RXA_2 RXA_3 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXA3 RXA_3 RXA_4 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXA4 RXA_4 RXA_5 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXA5 RXA_5 RXA_6 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXA6 RXA_6 RXA_7 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXA7 RXA_7 RXA_8 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXA8 RXA_8 RXA_9 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXA9 RXA_9 RXA_10 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXA10 RXA_10 RXA_11 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXA11 RXA_11 RXA_12 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXA12 RXA_12 RXA_13 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXA13 RXA_13 VREF VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXB0 T2 RXB_1 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXB1 RXB_1 RXB_2 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXB2 RXB_2 RXB_3 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXB3 RXB_3 RXB_4 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXB4 RXB_4 RXB_5 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXB5 RXB_5 RXB_6 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXB6 RXB_6 RXB_7 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXB7 RXB_7 RXB_8 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXB8 RXB_8 RXB_9 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXB9 RXB_9 RXB_10 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXB10 RXB_10 RXB_11 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXB11 RXB_11 RXB_12 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXB12 RXB_12 RXB_13 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XRXB13 RXB_13 T2M VSS sky130_fd_pr__res_high_po_0p35 l=17.5
* ---- R3A / R3B: 7 x 17.5 um each (~115 kohm): the PTAT-weighted drop VREF - V_A = I_P R3
XR3A0 VREF R3A_1 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR3A1 R3A_1 R3A_2 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR3A2 R3A_2 R3A_3 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR3A3 R3A_3 R3A_4 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR3A4 R3A_4 R3A_5 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR3A5 R3A_5 R3A_6 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR3A6 R3A_6 A VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR3B0 T2M R3B_1 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR3B1 R3B_1 R3B_2 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR3B2 R3B_2 R3B_3 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR3B3 R3B_3 R3B_4 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR3B4 R3B_4 R3B_5 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR3B5 R3B_5 R3B_6 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR3B6 R3B_6 B VSS sky130_fd_pr__res_high_po_0p35 l=17.5
* ---- R1: two strings of 10 x 17.5 um in parallel (~82 kohm, 5 segments' worth): V_T ln 8 / R1
* = 0.66 uA; two strings for area (the ratio R3 : R1 sets the PTAT weight, so R1's mismatch
* counts: 0.3 % of I(M4) at 20 segments)
XR1a0 B R1a_1 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1a1 R1a_1 R1a_2 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1a2 R1a_2 R1a_3 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1a3 R1a_3 R1a_4 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1a4 R1a_4 R1a_5 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1a5 R1a_5 R1a_6 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1a6 R1a_6 R1a_7 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1a7 R1a_7 R1a_8 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1a8 R1a_8 R1a_9 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1a9 R1a_9 E2 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1b0 B R1b_1 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1b1 R1b_1 R1b_2 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1b2 R1b_2 R1b_3 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1b3 R1b_3 R1b_4 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1b4 R1b_4 R1b_5 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1b5 R1b_5 R1b_6 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1b6 R1b_6 R1b_7 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1b7 R1b_7 R1b_8 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1b8 R1b_8 R1b_9 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
XR1b9 R1b_9 E2 VSS sky130_fd_pr__res_high_po_0p35 l=17.5
* ---- RCA / RCB: 24 x 306 um each (~7.0 Mohm): the CTAT share V_EB1 / R_C = 0.095 uA
XRCA0 A RCA_1 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA1 RCA_1 RCA_2 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA2 RCA_2 RCA_3 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA3 RCA_3 RCA_4 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA4 RCA_4 RCA_5 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA5 RCA_5 RCA_6 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA6 RCA_6 RCA_7 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA7 RCA_7 RCA_8 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA8 RCA_8 RCA_9 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA9 RCA_9 RCA_10 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA10 RCA_10 RCA_11 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA11 RCA_11 RCA_12 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA12 RCA_12 RCA_13 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA13 RCA_13 RCA_14 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA14 RCA_14 RCA_15 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA15 RCA_15 RCA_16 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA16 RCA_16 RCA_17 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA17 RCA_17 RCA_18 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA18 RCA_18 RCA_19 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA19 RCA_19 RCA_20 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA20 RCA_20 RCA_21 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA21 RCA_21 RCA_22 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA22 RCA_22 RCA_23 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCA23 RCA_23 VBB VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB0 B RCB_1 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB1 RCB_1 RCB_2 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB2 RCB_2 RCB_3 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB3 RCB_3 RCB_4 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB4 RCB_4 RCB_5 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB5 RCB_5 RCB_6 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB6 RCB_6 RCB_7 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB7 RCB_7 RCB_8 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB8 RCB_8 RCB_9 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB9 RCB_9 RCB_10 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB10 RCB_10 RCB_11 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB11 RCB_11 RCB_12 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB12 RCB_12 RCB_13 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB13 RCB_13 RCB_14 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB14 RCB_14 RCB_15 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB15 RCB_15 RCB_16 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB16 RCB_16 RCB_17 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB17 RCB_17 RCB_18 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB18 RCB_18 RCB_19 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB19 RCB_19 RCB_20 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB20 RCB_20 RCB_21 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB21 RCB_21 RCB_22 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB22 RCB_22 RCB_23 VSS sky130_fd_pr__res_high_po_0p35 l=306.0
XRCB23 RCB_23 VBB VSS sky130_fd_pr__res_high_po_0p35 l=306.0
* ---- CA: cap_mim_m3_1 30 x 30 um (~1.8 pF) at A. B (R1 + 1/gm(Q2), ~87 kohm, 10 gates) answers a
* move of the bases more slowly than A (1/gm(Q1), ~43 kohm, 8 gates); the difference is a
* differential signal at the TIA's input that couples the second loop into the TIA loop near
* 100..300 kHz. CA brings A's time constant towards B's: second loop 53 deg at tt with one tile,
* 57 with three, whose charge at start-up (the start-up releases at about a quarter of I_P)
* took the slow start at ss, 0 C, 1.62 V, res and cap low to 98 us (72 us with one)
XCA0 A VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lakra_core_array
