* lakra_amp: the amplifier that holds the output transistor's drain (IZ) at VHOLD, its output
* (VG) referred to VDD. Hand-written; drawn in layout/lakra_amp.tcl.
* Two stages: an lvt PMOS pair on an NMOS mirror (N1), a common-source NMOS XM6 whose current
* flows out of MD, a diode-connected PMOS from VDD, so VG is a low-impedance node that follows
* VDD. IZ up -> VG up -> mirror current down: the loop's feedback is negative. Compensation: RC
* and CC from N1 to VSS, CI from INP to VSS (the loop's integrating node); INN low-passed by
* RI and CIN.
* Ports: VDD VSS; EN (in: 1.8 V CMOS, high on); INP (in: IZ, M4's drain); INN (in: VHOLD);
* OUT (out: VG, the mirror's gate line); VBP (in: the core's bias, one unit at the tail).
* Off state (EN low): VBP sits near VDD, so the tail XMT is off; MOU pulls OUT (VG) to VDD, so
* MD and every mirror unit on VG sit at V_SG = 0; MN1D pulls N1 to VSS, so XM6 is off and CC
* is emptied through RC. N0 needs no switch (XM3 holds it).
* No wire loads: the layout's extraction brings them.
* Derivation: Lakra design notes, section lakra_amp.

.subckt lakra_amp VDD VSS EN INP INN OUT VBP

* ---- off state (EN low)
* EN_B from a static inverter: minimum W, L 0.5 so the half that is off leaks at the junction floor
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MOU: OUT (VG) to VDD while EN is low; minimum W (about 0.5 fF on VG's 1.2 pF), L 0.5: off,
* its leakage goes into MD beside 3..8 uA
XMOU OUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MN1D: N1 to VSS while EN is low, emptying CC through RC (2 us); minimum W, L 0.5: its
* off-leakage on N1, over gm1, is offset
XMN1D N1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- tail: one bias unit W 2 / L 2 at VBP, 1.0 uA (the core's contract unit), 0.5 uA a side;
* gm1 sets the crossover and the CI x CC product, not the offset
XMT NT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- INN filter: RI, 20 segments of 50 um (about 0.93 Mohm), and CIN, one 30 x 30 um tile
* (1.8 pF) to VSS: about 90 kHz, so VHOLD's supply ripple stays off the loop. A gate: no DC
* current in RI, the hold point is VHOLD itself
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

* ---- input pair, pfet_01v8_lvt, wells on the common source NT: 8 fingers W 4 / L 8 a side
* (256 um2): offset sigma 10.9 / sqrt(256) x sqrt(2) = 0.96 mV against the channel's 5 mV;
* weak inversion at 0.06 uA a finger (gm/I about 13 /V). XM1 (INF) on the mirror's diode side,
* XM2 (INP, IZ) on its output N1, so OUT follows INP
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

* ---- mirror load: W 8 / L 8 a side (64 um2: about 1 mV sigma referred to the input); W/L 1
* keeps N0 at 0.5..0.6 V, so the pair keeps its V_SD at a 0.45 V common mode. Each side is two
* W 4 / L 8 instances (same total W as one W 8 device), so the layout can interleave them ABBA
XM3_0 N0 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3_1 N0 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4_0 N1 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4_1 N1 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- second stage: 4 x W 2 / L 0.5 (W/L 16) sinks MD's 3.3..7.6 uA with N1 only 0.05..0.08 V
* above N0 (at W/L 4 the offset reached 4.3 mV); short L keeps N1's own pole above 10 MHz
XM6_0 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6_1 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6_2 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6_3 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- MD: the output diode, 16 x W 0.42 / L 0.5 from VDD. Its V_SG is the units' (the loop sets
* it), so its current has no accuracy term. Narrow short fingers give the most gm for their
* gate: 0.31 uA and 1 fF each at tt, gm(MD) 68 uS, the VG pole at 9.3 MHz (6.8 MHz at ss_cold)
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

* ---- compensation at N1, to VSS only (nothing from OUT to a VSS-referred node): RC, three
* segments of 50 um (about 140 kohm), in series with CC, eight 30 x 30 um tiles (14.4 pF): the
* zero at 80 kHz, about a seventh of the crossover. CI: six tiles (10.8 pF) from INP (IZ) to
* VSS, the loop's integrator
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
.ends lakra_amp
