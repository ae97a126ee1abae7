* lakra_core_tia: the reference core's TIA (cascodes, PMOS load, gain stage) and the second
* loop's comparison. Hand-written. Sizes and reasons: spice/lakra_core.spice (the core's header).
* Ports: VDD VSS; VHOLD, D8 (the TIA pair's drains, in lakra_core_array); VC, VPC, NB (biases
* from lakra_core_bias); Z (MPZ's drain, the second loop's reference current); VG (out: the PMOS
* sources' gate line); VBB (out: the PNP bases).
.subckt lakra_core_tia VDD VSS VHOLD D8 VC VPC NB Z VG VBB
* cascodes at VC: M7/M8 drains at VHOLD = VC - V_GS(MC), independent of VDD
XMC7 X7 VC VHOLD VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC8 X8 VC D8 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS mirror load, lvt for headroom at 1.62 V; X8 diode, X7 the TIA's high-gain node
XML8_0 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_1 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_2 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_3 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_4 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_5 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8_6 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_0 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_1 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_2 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_3 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_4 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_5 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7_6 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole of the TIA loop, X7 to VDD (so VDD steps do not kick X7)
XCX7_0 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_1 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_2 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_3 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_4 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* gain stage X7 -> VG: M9 (lvt, small: X7's load is CX7) into the NMOS mirror MN9/MN10 and
* the diode MPD: VG, the PMOS sources' gate line (lakra_core_bias)
XM9 N9 X7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN9 N9 N9 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN10 VG N9 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD VG VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- second loop: MLC (8 narrow fingers) copies ML8's current into N1; MLCK (lvt, body on
* its source, wide and short for a low V_SG) cascodes MLC from VPC so its V_SD no longer
* follows VDD (this was the supply sensitivity of VREF); MNC1/MNC2 (long, for matching)
* mirror to Z against the unit MPZ
XMLC_0 MLCc X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLC_1 MLCc X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLC_2 MLCc X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLC_3 MLCc X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLC_4 MLCc X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLC_5 MLCc X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLC_6 MLCc X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLC_7 MLCc X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLCK N1 VPC MLCc MLCc sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNC1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC2 Z N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Z's compensation (cap_mim_m3_1 20 x 20 um, ~0.8 pF) and the follower that drives VBB
XCZ Z VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMSF VDD Z VBB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNBB VBB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends lakra_core_tia
