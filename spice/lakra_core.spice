.subckt lakra_core VDD VSS VREF IZ VHOLD VBP lbv=0 lbi=0
XM4 IZ VREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7_0 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7_1 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7_2 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7_3 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_0 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_1 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_2 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_3 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMC7 X7 VC VHOLD VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC8 X8 VC D8 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML8 X8 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML7 X7 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCX7_0 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_1 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_2 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_3 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7_4 X7 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XM9 N9 X7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN9 N9 N9 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN10 VGD N9 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD VGD VGD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 MP1c VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1K VREF VPC MP1c VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 MP2c VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2K T2 VPC MP2c VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPZ MPZc VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPZK Z VPC MPZc VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPH MPHc VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPHK VC VPC MPHc VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB MPBc VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBK NB VPC MPBc VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPCD VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNPC VPC NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLC N1 X8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC2 Z N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCZ Z VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMSF VDD Z VBB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNBB VBB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ1 VSS VBB A sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_0 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XR3A0 VREF R3A_1 VSS sky130_fd_pr__res_high_po_0p69 l=50.0
XR3A1 R3A_1 R3A_2 VSS sky130_fd_pr__res_high_po_0p69 l=50.0
XR3A2 R3A_2 R3A_3 VSS sky130_fd_pr__res_high_po_0p69 l=50.0
XR3A3 R3A_3 A VSS sky130_fd_pr__res_high_po_0p69 l=50.0
XR3B0 T2 R3B_1 VSS sky130_fd_pr__res_high_po_0p69 l=50.0
XR3B1 R3B_1 R3B_2 VSS sky130_fd_pr__res_high_po_0p69 l=50.0
XR3B2 R3B_2 R3B_3 VSS sky130_fd_pr__res_high_po_0p69 l=50.0
XR3B3 R3B_3 B VSS sky130_fd_pr__res_high_po_0p69 l=50.0
XR10 B R1_1 VSS sky130_fd_pr__res_high_po_0p69 l=50.0
XR11 R1_1 R1_2 VSS sky130_fd_pr__res_high_po_0p69 l=50.0
XR12 R1_2 E2 VSS sky130_fd_pr__res_high_po_0p69 l=50.0
XRCA0 A RCA_1 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA1 RCA_1 RCA_2 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA2 RCA_2 RCA_3 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA3 RCA_3 RCA_4 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA4 RCA_4 RCA_5 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA5 RCA_5 RCA_6 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA6 RCA_6 RCA_7 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA7 RCA_7 RCA_8 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA8 RCA_8 RCA_9 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA9 RCA_9 RCA_10 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA10 RCA_10 RCA_11 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA11 RCA_11 RCA_12 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA12 RCA_12 RCA_13 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA13 RCA_13 RCA_14 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA14 RCA_14 RCA_15 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA15 RCA_15 RCA_16 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA16 RCA_16 RCA_17 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA17 RCA_17 RCA_18 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA18 RCA_18 RCA_19 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA19 RCA_19 RCA_20 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA20 RCA_20 RCA_21 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA21 RCA_21 RCA_22 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA22 RCA_22 RCA_23 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCA23 RCA_23 VBB VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB0 B RCB_1 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB1 RCB_1 RCB_2 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB2 RCB_2 RCB_3 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB3 RCB_3 RCB_4 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB4 RCB_4 RCB_5 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB5 RCB_5 RCB_6 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB6 RCB_6 RCB_7 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB7 RCB_7 RCB_8 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB8 RCB_8 RCB_9 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB9 RCB_9 RCB_10 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB10 RCB_10 RCB_11 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB11 RCB_11 RCB_12 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB12 RCB_12 RCB_13 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB13 RCB_13 RCB_14 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB14 RCB_14 RCB_15 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB15 RCB_15 RCB_16 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB16 RCB_16 RCB_17 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB17 RCB_17 RCB_18 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB18 RCB_18 RCB_19 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB19 RCB_19 RCB_20 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB20 RCB_20 RCB_21 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB21 RCB_21 RCB_22 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB22 RCB_22 RCB_23 VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XRCB23 RCB_23 VBB VSS sky130_fd_pr__res_high_po_0p35 l=80.0
XMVC VC VC SVC VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRH0 SVC RH_1 VSS sky130_fd_pr__res_high_po_0p35 l=100.0
XRH1 RH_1 RH_2 VSS sky130_fd_pr__res_high_po_0p35 l=100.0
XRH2 RH_2 RH_3 VSS sky130_fd_pr__res_high_po_0p35 l=100.0
XRH3 RH_3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100.0
XMVBP VBP VREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMBP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSU1 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU2 SU NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSU3 VG SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
VLB VG VGD DC 0 AC {lbv}
ILB VSS VGD DC 0 AC {lbi}
.ends lakra_core
