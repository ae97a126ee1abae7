* lakra_core_tia: the reference core's TIA (cascodes, PMOS load, gain stage) and the second
* loop's comparison and follower. Hand-written. Sizes and reasons: spice/lakra_core.spice.
* Ports: VDD VSS; VHOLD, D8 (the TIA pair's drains, in lakra_core_array); VC, VPC, NB (biases
* from lakra_core_bias); VG (out: the PMOS sources' gate line); VBB (out: the PNP bases); D4R (the
* reference copy M4R's drain); D8C (the M8 copy M8C's drains); SU (the start-up signal, from
* lakra_core_bias: high while the core is off); EN (in: 1.8 V CMOS, high on, low off; low pulls
* X7 to VDD and Z and VBB to VSS, see the core's header, "Off state").
.subckt lakra_core_tia VDD VSS EN VHOLD D8 VC VPC NB VG VBB D4R D8C SU
* ---- off state (EN low). EN_B from a small static inverter: its input is a gate only, and
* L 0.5 keeps either half's off-leakage at the junction floor (a few pA at ff, 85 C, 1.98 V;
* L 0.15 pfet: 3.7 nA)
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascodes at VC: M7/M8 drains at VHOLD = VC - V_GS(MC), independent of VDD
XMC7 X7 VC VHOLD VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC8 X8 VC D8 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS mirror load, lvt for headroom at 1.62 V (X8 = VDD - V_SG must stay above D8 + MC8's
* V_DS); 24 fingers W 2 / L 20 a side (960 um2): lvt's matching constant is 10.9 mV um, and this
* mirror's offset, referred to the pair, is the largest TIA offset term
XML8_0 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_1 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_2 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_3 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_4 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_5 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_6 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_7 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_8 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_9 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_10 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_11 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_12 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_13 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_14 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_15 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_16 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_17 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_18 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_19 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_20 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_21 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_22 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_23 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_0 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_1 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_2 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_3 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_4 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_5 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_6 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_7 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_8 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_9 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_10 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_11 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_12 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_13 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_14 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_15 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_16 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_17 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_18 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_19 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_20 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_21 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_22 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_23 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole of the TIA loop, X7 to VDD (so VDD steps do not kick X7): 24 x cap_mim_m3_1
* 30 x 30 um (~43 pF). The TIA loop crosses near 60 kHz, a quarter of the second loop's
* crossover (~250 kHz): 10 tiles (with the 8-unit MPD) gave 57 deg on the TIA loop but 39 deg
* on the second loop, 16 tiles 58 / 50 deg, 24 tiles 60..65 / 53..61 deg over the corners and
* crossings (loopcore, loopcore2; docs/notes.md)
XCX7_0 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_1 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_2 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_3 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_4 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_5 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_6 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_7 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_8 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_9 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_10 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_11 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_12 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_13 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_14 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_15 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_16 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_17 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_18 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_19 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_20 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_21 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_22 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_23 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* gain stage X7 -> VG: M9 into the NMOS mirror MN9/MN10 and the diode MPD (VG, the PMOS sources'
* gate line in lakra_core_bias). M9 (lvt W 1.5 / L 16) runs at the density of an ML finger, so
* X7 sits at X8's level at every corner and supply (|X7 - X8| < 25 mV): ML7 and ML8 then see one
* V_SD and the mirror adds no systematic offset (W 3: 0.1 V apart and 0.5 mV of offset at ff, 85 C)
XM9 N9 X7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=16 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN9 N9 N9 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MN10 and MPD as 8 units each: VG's pole is gm(MPD) over the sources' gates (32 MP1/MP2 gates
* of L 16 and more); with one unit it sat near 70 kHz, under the TIA loop's crossover, and the
* loop had 22..29 deg. Eight units carry 8 x I(M9) and put the pole 8 times higher; the loop's
* gain is unchanged (MN10 and MPD scale together), and the sources' current is set by the loop,
* not by MPD's ratio to them
XMN10_0 VG N9 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN10_1 VG N9 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN10_2 VG N9 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN10_3 VG N9 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN10_4 VG N9 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN10_5 VG N9 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN10_6 VG N9 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN10_7 VG N9 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD_0 VG VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD_1 VG VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD_2 VG VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD_3 VG VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD_4 VG VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD_5 VG VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD_6 VG VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD_7 VG VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* start-up: MSU5 pulls X7 low while the core is off (SU high, from lakra_core_bias). CX7 (to
* VDD) holds X7 at VDD through the supply's rise, and with only the TIA's current difference to
* move it, X7 slewed down at ~6 mV/us: the core sat half started, VBB at its floor, for 90 us
* (startup bench, ss 0 C 1.62 V res/cap low, 1 us supply ramp: 107 us). X7 low turns M9 on and
* pulls VG low, the same way as MSU3; once NB conducts, SU falls and MSU5 is off (pA).
XMSU5 X7 SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* off state: MX7U pulls X7 to VDD with EN low (CX7 holds it near 0.96 V for milliseconds, and
* M9 and MN10 would keep conducting and hold VG down), the state a supply ramp leaves, so
* the start-up finds X7 where it finds it after power-on. Minimum W, L 0.5: X7 is the TIA's
* high-impedance node, and the switch only moves CX7 (nothing drives X7 low once SU is held low)
XMX7U X7 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- second loop. Reference side: MCR cascodes M4R at VC (wide and short, so D4R sits 0.1 V
* above VHOLD and keeps the overdriven M4R saturated), into the diode MDZ; MPZ copies it to Z
* through the cascode MPZK (VPC), so neither side's V_SD follows VDD.
XMCR DR VC D4R VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* MDZ : MPZ = 12 : 6 lvt fingers W 2 / L 20 (480 / 240 um2: the ratio's sigma is 0.35 / 0.49 % of
* I(M4)); lvt for headroom: DR = VDD - V_SG(MDZ) must stay above D4R. The 24 long gates
* (about 5 pF on DR) make this, the positive path, the slow one (see the header)
XMDZ_0 DR DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDZ_1 DR DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDZ_2 DR DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDZ_3 DR DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDZ_4 DR DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDZ_5 DR DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDZ_6 DR DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDZ_7 DR DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDZ_8 DR DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDZ_9 DR DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDZ_10 DR DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDZ_11 DR DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPZ_0 MPZc DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPZ_1 MPZc DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPZ_2 MPZc DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPZ_3 MPZc DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPZ_4 MPZc DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPZ_5 MPZc DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPZK Z VPC MPZc MPZc sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Negative side: M8C's drains cascoded at VC (MCZ) into Z
XMCZ Z VC D8C VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Z's compensation, the second loop's dominant pole (4 x cap_mim_m3_1 30 x 30 um, ~7 pF), and the
* follower that drives VBB
XCZ_0 Z VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCZ_1 Z VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCZ_2 Z VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCZ_3 Z VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMSF VDD Z VBB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNBB VBB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* off state: MZD is Z's pull-down (EN_B high). Without it CZ holds Z near 0.6 V (tt) for
* milliseconds and the follower MSF drives current into the grounded VBB (pd bench with MZD left
* out: 0.57 uA at tt, 11 uA at ff_hot; with it, nA). Minimum W, L 0.5:
* Z is the second loop's high-impedance node; nothing drives Z once VG and VPC have risen
XMZD Z ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off state: MVBBD holds the PNP bases at VSS (MNBB is off with NB low, and VBB would float)
XMVBBD VBB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lakra_core_tia
