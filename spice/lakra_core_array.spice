* lakra_core_array: the reference core's matched devices, the leaf drawn in layout/. Hand-written.
* Sizes and reasons: spice/lakra_core.spice (the core's header). No wire loads: the layout's
* extraction brings them.
* Ports: VSS; VBB (the PNP bases, driven by lakra_core_tia); VREF (MP1's drain: top of R3A, gate
* of M4 and MVBP); T2 (MP2's drain: top of R3B); IZ (M4's drain); VHOLD (M7's drains); D8 (M8's
* drains); VBP (MVBP's drain).
* Inner nodes: A (Q1's emitter, M7's gates), B (M8's gates), E2 (Q2's emitters).
.subckt lakra_core_array VSS VBB VREF T2 IZ VHOLD D8 VBP
* ---- output transistor: the ZTC device, one unit of the M4/M7/M8 cell
XM4 IZ VREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
* ---- TIA pair, 4 units a side (common-centroid with M4 in the layout plan)
XM7_0 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7_1 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7_2 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7_3 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_0 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_1 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_2 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_3 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
* ---- bipolar pair, collectors on VSS: Q1 one unit, Q2 eight
XQ1 VSS VBB A sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_0 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
* ---- R3A / R3B: 4 x 52 um res_high_po_0p69 each (~100 kohm), the PTAT weight on VREF
XR3A0 VREF R3A_1 VSS sky130_fd_pr__res_high_po_0p69 l=54.0
XR3A1 R3A_1 R3A_2 VSS sky130_fd_pr__res_high_po_0p69 l=54.0
XR3A2 R3A_2 R3A_3 VSS sky130_fd_pr__res_high_po_0p69 l=54.0
XR3A3 R3A_3 A VSS sky130_fd_pr__res_high_po_0p69 l=54.0
XR3B0 T2 R3B_1 VSS sky130_fd_pr__res_high_po_0p69 l=54.0
XR3B1 R3B_1 R3B_2 VSS sky130_fd_pr__res_high_po_0p69 l=54.0
XR3B2 R3B_2 R3B_3 VSS sky130_fd_pr__res_high_po_0p69 l=54.0
XR3B3 R3B_3 B VSS sky130_fd_pr__res_high_po_0p69 l=54.0
* ---- R1: 3 x 50 um res_high_po_0p69 (~72 kohm): V_T ln 8 / R1 = 0.75 uA
XR10 B R1_1 VSS sky130_fd_pr__res_high_po_0p69 l=50.0
XR11 R1_1 R1_2 VSS sky130_fd_pr__res_high_po_0p69 l=50.0
XR12 R1_2 E2 VSS sky130_fd_pr__res_high_po_0p69 l=50.0
* ---- RCA / RCB: 24 x 88 um res_high_po_0p35 each (~2.1 Mohm), the CTAT share V_EB1 / R_C
XRCA0 A RCA_1 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA1 RCA_1 RCA_2 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA2 RCA_2 RCA_3 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA3 RCA_3 RCA_4 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA4 RCA_4 RCA_5 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA5 RCA_5 RCA_6 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA6 RCA_6 RCA_7 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA7 RCA_7 RCA_8 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA8 RCA_8 RCA_9 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA9 RCA_9 RCA_10 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA10 RCA_10 RCA_11 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA11 RCA_11 RCA_12 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA12 RCA_12 RCA_13 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA13 RCA_13 RCA_14 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA14 RCA_14 RCA_15 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA15 RCA_15 RCA_16 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA16 RCA_16 RCA_17 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA17 RCA_17 RCA_18 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA18 RCA_18 RCA_19 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA19 RCA_19 RCA_20 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA20 RCA_20 RCA_21 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA21 RCA_21 RCA_22 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA22 RCA_22 RCA_23 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA23 RCA_23 VBB VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB0 B RCB_1 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB1 RCB_1 RCB_2 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB2 RCB_2 RCB_3 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB3 RCB_3 RCB_4 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB4 RCB_4 RCB_5 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB5 RCB_5 RCB_6 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB6 RCB_6 RCB_7 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB7 RCB_7 RCB_8 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB8 RCB_8 RCB_9 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB9 RCB_9 RCB_10 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB10 RCB_10 RCB_11 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB11 RCB_11 RCB_12 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB12 RCB_12 RCB_13 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB13 RCB_13 RCB_14 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB14 RCB_14 RCB_15 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB15 RCB_15 RCB_16 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB16 RCB_16 RCB_17 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB17 RCB_17 RCB_18 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB18 RCB_18 RCB_19 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB19 RCB_19 RCB_20 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB20 RCB_20 RCB_21 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB21 RCB_21 RCB_22 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB22 RCB_22 RCB_23 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB23 RCB_23 VBB VSS sky130_fd_pr__res_high_po_0p35 l=88.0
* ---- VBP: an M4 unit at VREF (2.0 uA) into two pfet diodes, 1.0 uA per W 2 / L 2 unit
XMVBP VBP VREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
.ends lakra_core_array
