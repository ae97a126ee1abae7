* lakra_amp: two-stage Miller amplifier that holds the output transistor's drain.
* Hand-written.
*
* Job: INP = IZ (M4's drain), INN = VHOLD (the TIA pair's drain voltage, 0.40..0.50 V),
* OUT = VG, the gate line of the output mirror's PMOS sources. IZ up -> VG up -> mirror current
* down, so the loop is negative and holds IZ at VHOLD: M4 then runs at the V_DS of M7/M8.
*
* Topology: pfet_01v8_lvt input pair, wells on the pair's common source (a standard pfet_01v8
* pair has no room at a 0.45 V common mode: design review R3); nfet_01v8 mirror load; nfet_01v8
* common-source second stage with a pfet_01v8 current-source load from VBP; Miller capacitor
* with a series resistor.
* Polarity: INP is the gate of the pair device whose drain is the mirror's output side (XM2), so
* INP up -> first-stage output up -> second stage (inverting) output... see below: INP drives
* the diode side (XM1), INN the output side (XM2). INP up -> less current in XM1 -> less
* mirrored current in XM4 -> XM2's current wins -> N1 up -> XM6 sinks more -> OUT down?  No:
* the pair is PMOS, so INP up means LESS current in XM1 -> the mirror pulls less -> N1 (XM2's
* drain) rises -> XM6 (NMOS CS) pulls OUT down.  That would be inverting, so the inputs are
* wired the other way: INP on XM2 (output side), INN on XM1 (diode side):
*   INP up -> less current in XM2 -> N1 falls -> XM6 sinks less -> OUT (VG) rises.  Non-inverting.
*
* Bias: VBP from the core; a pfet_01v8 W=2 L=2 at VBP carries 1.0 uA (core contract).
* Tail: two such units, 2 uA (1 uA per side). Second stage: four units, 4 uA. Total 6 uA
* (budget: amp <= 15 uA).
*
* Loop: the IZ node is a high-impedance node (M4's drain against a PMOS cascode), so it is an
* integrator inside the loop; the Miller capacitor alone would add a second integrator. RZ in
* series with CC puts a left-half-plane zero at about 1 / (CC (RZ - 1/gm6)), below the loop's
* crossover, so the amplifier looks like a flat gain gm(pair) x RZ there and the loop crosses
* over with one integrator (the IZ node) and the output pole gm6 / C(VG).
*
* Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29) um, one finger each.

.subckt lakra_amp VDD VSS INP INN OUT VBP CCW=20 RZL=60 CIW=30

* Tail current source: 2 x (W=2, L=2) at VBP, 1 uA each, same unit as the core's contract device
XMT1 NT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 NT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair: lvt, W=4 L=1 (weak inversion at 1 uA: gm/I near its maximum, low offset from a
* 4 um2 gate; L=1 keeps the pair out of the short-channel bins), wells on NT.
XM1 N0 INN NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 N1 INP NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mirror load: nfet W=1 L=2 (long L for output resistance and matching; V_GS about 0.6 V keeps
* the pair's V_SD above 0.2 V at a 0.45 V common mode)
XM3 N0 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 N1 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Second stage: 4 repeated units of the load device carry the 4 units of the PMOS load, so the
* first stage balances at zero systematic offset (I6 / I4 = 4 = (W/L)6 / (W/L)4).
XM6A OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6B OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6C OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6D OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6E OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6F OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6G OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6H OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7A OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7B OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7C OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7D OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7E OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7F OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7G OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7H OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation: CC (cap_mim_m3_1) in series with RZ (res_high_po)
XCC NC N1 sky130_fd_pr__cap_mim_m3_1 w={CCW} l={CCW} mult=1
XCI INP VSS sky130_fd_pr__cap_mim_m3_1 w={CIW} l={CIW} mult=1
XRZ OUT NC VSS sky130_fd_pr__res_high_po_0p35 l={RZL} mult=1

* wire load estimate: VG runs along the mirror row
CW1 OUT VSS 20f
* wire load estimate: input lines
CW2 INP VSS 5f
CW3 INN VSS 5f
.ends lakra_amp
