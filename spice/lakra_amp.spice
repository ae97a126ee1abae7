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
* Polarity: INP (IZ) is on XM2, the pair device at the mirror's output side; INN (VHOLD) on
* XM1, the diode side. INP up -> less current in XM2 -> N1 falls -> the second stage XM6 sinks
* less -> OUT (VG) rises. So OUT follows INP: non-inverting, as the loop needs.
*
* Bias: VBP from the core; a pfet_01v8 W=2 L=2 at VBP carries 1.0 uA (core contract).
* Tail: two such units, 2 uA (1 uA per side). Second stage: eight units, 8 uA, for an output
* pole gm6 / C(VG) well above the loop's crossover with the mirror's ~2.5 pF of gates on VG.
* Total 10 uA (budget: amp <= 15 uA).
*
* Loop: the IZ node is a high-impedance node (M4's drain against a PMOS cascode), so it is an
* integrator inside the loop; the Miller capacitor alone would add a second integrator. RZ in
* series with CC puts a left-half-plane zero at about 1 / (CC (RZ - 1/gm6)) (about 0.3 MHz),
* below the loop's crossover, so the amplifier looks like a flat gain gm(pair) x RZ there and
* the loop crosses over (about 1.2 MHz) on one integrator: the IZ node, made slower and
* predictable by CI (5.4 pF on INP), and the output pole gm6 / C(VG) above it. Sizes from a
* Tian loop-gain sweep against the output stage at tt (CI 3.5/5 pF x CC 3.2/5 pF x RZ
* 140/230/370 kohm): CC 3.6 pF, RZ 140 kohm, CI 5.4 pF gave 63..70 deg; larger RZ moved the
* crossover past the output pole.
*
* Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29) um, one finger each.

.subckt lakra_amp VDD VSS INP INN OUT VBP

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

* Miller compensation: CC = two cap_mim_m3_1 30 x 30 um tiles (3.6 pF; the kit draws at most
* 30 x 30 um a tile) in series with RZ = three res_high_po_0p35 segments of 50 um (140 kohm)
XCC1 NC N1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC2 NC N1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRZ1 OUT NZ1 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRZ2 NZ1 NZ2 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRZ3 NZ2 NC VSS sky130_fd_pr__res_high_po_0p35 l=50
* CI: three 30 x 30 um tiles (5.4 pF) from INP (IZ) to VSS, the loop's integrating node
XCI1 INP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI2 INP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI3 INP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire load estimate: VG runs along the mirror row
CW1 OUT VSS 20f
* wire load estimate: input lines
CW2 INP VSS 5f
CW3 INN VSS 5f
.ends lakra_amp
