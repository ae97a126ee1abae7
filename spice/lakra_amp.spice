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
* series with CC puts a left-half-plane zero below the loop's crossover, so the amplifier
* looks like a flat gain gm(pair) x RZ there and the loop crosses over (about 1.2 MHz) on one
* integrator: the IZ node, made slower and predictable by CI, with the output pole gm6 / C(VG)
* and the mirror pole at N0 above it. First cut (small pair): CC 3.6 pF, RZ 140 kohm, CI
* 5.4 pF from a Tian loop-gain sweep, 63..70 deg. The large input pair and mirror (for
* offset) brought the N0 pole down and raised the pair's gm: 46 deg at ff_hot. Sweeps of CI
* (2..10 tiles) x RZ (2..10 segments) x CC (2..4 tiles) at tt and ff_hot (benches/loopamp.sp):
* the crossover follows RZ / CI, and CI = RZ segments gave the best margin; CC 3 tiles, CI 6,
* RZ 6 gave 49.4 / 50.9 / 50.4 deg at tt / ss_cold / ff_hot, crossover 1.3..1.5 MHz.
*
* Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29) um, one finger each.

.subckt lakra_amp VDD VSS INP INN OUT VBP

* Tail current source: 2 x (W=2, L=2) at VBP, 1 uA each, same unit as the core's contract device
XMT1 NT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 NT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair: lvt, 8 fingers W=4 L=8 a side (256 um2 a side), wells on NT. Weak-to-moderate
* inversion at 1 uA. Sized for offset: the channel benches hold |IZ - VHOLD| to 5 mV (design
* review R2) in every mismatch sample; with the kit's LVT matching constant (10.9 mV um) the
* pair's offset sigma is 10.9 / sqrt(256) x sqrt(2) = 0.96 mV. First cut W=4 L=1 (4 um2):
* 16 of 30 samples over 5 mV; 4 fingers W=4 L=8: 2 of 30 (5.4, 5.6 mV); 8 fingers: 0 of 30.
* The gates add about 1 pF to INP (beside CI) and to VHOLD (the core's cascode source).
XM1_0 N0 INN NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_1 N0 INN NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_2 N0 INN NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_3 N0 INN NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_4 N0 INN NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_5 N0 INN NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_6 N0 INN NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_7 N0 INN NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_0 N1 INP NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_1 N1 INP NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_2 N1 INP NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_3 N1 INP NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_4 N1 INP NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_5 N1 INP NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_6 N1 INP NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_7 N1 INP NT NT sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mirror load: nfet W=8 L=8 (64 um2 for matching: its offset, referred to the input by
* gm(mirror) / gm(pair), of order 1 here, adds ~1 mV sigma; W/L = 1 keeps V_GS near 0.6 V so the pair
* keeps V_SD above 0.2 V at a 0.45 V common mode). The second stage's units (W/L = 0.5) need
* a little more V_GS than XM4 at the same current: N1 sits ~25 mV above N0, which the first
* stage's gain (~1000) refers to the input as ~25 uV.
XM3_0 N0 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4_0 N1 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Second stage: 8 units of nfet W=1 L=2 against the 8 bias units of the PMOS load (8 uA, 1 uA
* a unit); small gates keep N1's capacitance low. (The first cut used XM4's own unit here for
* a zero systematic offset; with the larger mirror the small residue is ~25 uV, see above.)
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

* Miller compensation: CC = three cap_mim_m3_1 30 x 30 um tiles (5.4 pF; the kit draws at most
* 30 x 30 um a tile) in series with RZ = six res_high_po_0p35 segments of 50 um (~280 kohm).
* CI: six 30 x 30 um tiles (10.8 pF) from INP (IZ) to VSS, the loop's integrating node.
XCC1 NC N1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC2 NC N1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC3 NC N1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRZ1 OUT NZ1 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRZ2 NZ1 NZ2 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRZ3 NZ2 NZ3 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRZ4 NZ3 NZ4 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRZ5 NZ4 NZ5 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRZ6 NZ5 NC VSS sky130_fd_pr__res_high_po_0p35 l=50
XCI1 INP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI2 INP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI3 INP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI4 INP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI5 INP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI6 INP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire load estimate: VG runs along the mirror row
CW1 OUT VSS 20f
* wire load estimate: input lines
CW2 INP VSS 5f
CW3 INN VSS 5f
.ends lakra_amp
