* lakra_core_bias: the reference core's PMOS sources, cascode and mirror biases, VC, VBP and
* start-up. Hand-written. Sizes and reasons: spice/lakra_core.spice (the core's header).
* Ports: VDD VSS; VG (in: the sources' gate line, driven by lakra_core_tia; the start-up pulls it
* low); VX, T2 (MP1's and MP2's drains, in lakra_core_array); VC, VPC, NB (biases out); VBP (the
* amplifier's and comparator's bias, MVBP's drain in lakra_core_array); SU (out: the start-up signal,
* high while the core is off, to MSU5 in lakra_core_tia); EN (in: 1.8 V CMOS, high on, low off;
* low holds the start-up disarmed with SU low; the bias lines then settle at their diodes'
* zero-current levels, see the core's header, "Off state").
.subckt lakra_core_bias VDD VSS EN VG VX T2 VC VPC NB VBP SU
* ---- off state (EN low). EN_B from a small static inverter (as in lakra_core_tia: L 0.5 keeps
* its off-leakage at the junction floor); it opens the start-up's pull-up chain and drives MSUD
* (below). The bias lines need no switch of their own: with X7 at VDD (lakra_core_tia) nothing
* pulls VG down, so the diode MPD takes VG up to its zero-current level and every source on VG
* carries only leakage; NB (MNB, fed by MPB), VPC (MPCD, fed by MNPC) and VBP (MBP1/MBP2, fed by
* MVBP, whose gate follows VREF to VSS) follow to their diodes' zero-current levels. Four pull
* switches on VG, VPC, VBP and NB were tried first: with them the channel's DC operating point
* at ss, 0 C failed ngspice's Newton, gmin and source stepping (docs/notes.md)
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- the bipolar branches' sources MP1, MP2: each 8 strings of 2 x pfet_01v8 W 2 / L 16 (W/L
* 0.5, 512 um2 a side). Their ratio sets the bipolar currents' ratio, and 1 % of it moves the
* PTAT voltage by V_T x 1 % (2.4 % of I(M4) per mV of offset): large and long for matching;
* no longer, or V_SD no longer saturates them at ss, 0 C, 1.62 V. lvt cascodes W 2 / L 1 at VPC.
XMP1_0_0 MP1s0 VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_0_1 MP1c VG MP1s0 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_1_0 MP1s1 VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_1_1 MP1c VG MP1s1 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_2_0 MP1s2 VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_2_1 MP1c VG MP1s2 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_3_0 MP1s3 VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_3_1 MP1c VG MP1s3 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_4_0 MP1s4 VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_4_1 MP1c VG MP1s4 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_5_0 MP1s5 VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_5_1 MP1c VG MP1s5 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_6_0 MP1s6 VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_6_1 MP1c VG MP1s6 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_7_0 MP1s7 VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_7_1 MP1c VG MP1s7 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1K VX VPC MP1c VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_0_0 MP2s0 VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_0_1 MP2c VG MP2s0 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_1_0 MP2s1 VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_1_1 MP2c VG MP2s1 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_2_0 MP2s2 VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_2_1 MP2c VG MP2s2 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_3_0 MP2s3 VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_3_1 MP2c VG MP2s3 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_4_0 MP2s4 VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_4_1 MP2c VG MP2s4 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_5_0 MP2s5 VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_5_1 MP2c VG MP2s5 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_6_0 MP2s6 VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_6_1 MP2c VG MP2s6 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_7_0 MP2s7 VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_7_1 MP2c VG MP2s7 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2K T2 VPC MP2c VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- bias sources on VG, W 2 / L 4 (the W/L of MP1, so each carries about I_P)
XMPH MPHc VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPHK VC VPC MPHc VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB MPBc VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBK NB VPC MPBc VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- cascode and mirror biases: NB (diode MNB from MPB), VPC (MPCD diode, narrow and long
* for V_SG ~ 1.0 V, fed by MNPC from NB)
XMPCD VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNPC VPC NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- VC for the TIA cascodes: MPH into the MVC diode over RH (4 x 170 um 0p35, ~640 kohm),
* so VHOLD = VC - V_GS(MC7) sits at 0.41..0.52 V over the corners
XMVC VC VC SVC VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRH0 SVC RH_1 VSS sky130_fd_pr__res_high_po_0p35 l=170.0
XRH1 RH_1 RH_2 VSS sky130_fd_pr__res_high_po_0p35 l=170.0
XRH2 RH_2 RH_3 VSS sky130_fd_pr__res_high_po_0p35 l=170.0
XRH3 RH_3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=170.0
* ---- VBP diodes (MVBP's current, in lakra_core_array)
XMBP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- start-up (see header): weak pull-up MSU1/MSU1B, release by MSU2 (NB mirror), kicks MSU3
* (VG) and MSU4 (VPC). MSU1 is two W 0.42 / L 20 in series: with one, at 1.98 V it outran
* MSU2 (I_P is 0.66 uA) and the start-up stayed half on (VREF moved 4 mV with VDD).
* Their gates sit on EN_B (VSS while EN is high): EN low opens the chain, so it draws nothing
* and does not fight MSUD, which holds SU low (start-up disarmed: MSU3, MSU4 and MSU5 off, so
* they do not fight the off-state switches). EN rising re-arms it, as a supply ramp does.
XMSU1 SUa ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU1B SU ENB SUa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSUD SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU2 SU NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSU3 VG SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MSU4 pulls VPC low with SU: in the zero state NB is 0, so VPC floats up to VDD - |V_T| and
* the lvt cascodes block the very currents that would start the core (start-up took 185 us
* at ss_cold through their leakage alone). W 1 / L 1 overpowers the MPCD diode (W 0.5 / L 4).
XMSU4 VPC SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lakra_core_bias
