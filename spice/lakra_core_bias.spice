* lakra_core_bias: the reference core's PMOS sources, cascode and mirror biases, VC, VBP and
* start-up. Hand-written. Sizes and reasons: spice/lakra_core.spice (the core's header).
* Ports: VDD VSS; VG (in: the sources' gate line, driven by lakra_core_tia; the start-up pulls it
* low); VREF, T2 (MP1's and MP2's drains); VC, VPC, NB (biases out); Z (MPZ's drain); VBP (the
* amplifier's and comparator's bias, MVBP's drain in lakra_core_array).
.subckt lakra_core_bias VDD VSS VG VREF T2 VC VPC NB Z VBP
* ---- PMOS sources: one unit each (W 2 / L 8), lvt cascodes W 2 / L 1 at VPC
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
* ---- cascode and mirror biases: NB (diode MNB from MPB), VPC (MPCD diode, narrow and long
* for V_SG ~ 1.03 V, fed by MNPC from NB)
XMPCD VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNPC VPC NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- VC for the TIA cascodes: MPH unit into MVC diode over RH (4 x 100 um 0p35, ~400 kohm)
XMVC VC VC SVC VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRH0 SVC RH_1 VSS sky130_fd_pr__res_high_po_0p35 l=100.0
XRH1 RH_1 RH_2 VSS sky130_fd_pr__res_high_po_0p35 l=100.0
XRH2 RH_2 RH_3 VSS sky130_fd_pr__res_high_po_0p35 l=100.0
XRH3 RH_3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100.0
XMBP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- start-up (see header): weak pull-up MSU1, release by MSU2 (NB mirror), kicks MSU3 (VG)
* and MSU4 (VPC)
XMSU1 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU2 SU NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSU3 VG SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MSU4 pulls VPC low with SU: in the zero state NB is 0, so VPC floats up to VDD - |V_T| and
* the lvt cascodes block the very currents that would start the core (start-up took 185 us
* at ss_cold through their leakage alone). W 1 / L 1 overpowers the MPCD diode (W 0.5 / L 4).
XMSU4 VPC SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lakra_core_bias
