* lakra_cmp: continuous-time comparator of the Lakra single-slope ADC channel (hand-written).
*
* OUT rises when INP (RAMP, high impedance) passes INN (VIN, through 1 kohm). No clock, no
* latch, no hysteresis: a chain of three resistor-loaded PMOS preamplifiers, a PMOS pair with
* an NMOS mirror that turns the difference into one high-gain node E, an NMOS common-source
* stage and an inverter.
*
*   INP,INN -> S1 (LVT pair, well on CS1, R loads) -> A1,B1 (~0.2 V)
*           -> S2 (LVT pair, R loads)              -> A2,B2 (~0.26 V)
*           -> S3 (LVT pair, R loads)              -> A3,B3 (~0.26 V)
*           -> SC (pfet_01v8 pair, NMOS mirror)    -> E
*           -> M9 (NMOS CS, one bias unit as load) -> F -> inverter -> OUT
*
* Why this chain (see docs/notes.md for the runs):
* - Input range 0 .. >= 0.85 V at ss, 0 C, 1.62 V (design review R3): S1 is a pfet_01v8_lvt
*   pair with its n-well on its common source CS1, so no body effect lifts its V_SG (about
*   0.46 V at tt, 0.60 V at ss 0 C, 0.27 V at ff 85 C). Its loads are res_high_po resistors
*   to VSS holding A1/B1 near 0.2 V, low enough that the pair stays in saturation with INP at
*   0 V; an NMOS diode load (V_GS 0.6 to 0.75 V) would not.
* - Delay at the ramp's 0.156 mV/ns: gain ~3 per R-loaded stage with poles at 100 to 200 MHz
*   is close to the delay optimum for a chain; three stages give ~28 V/V before SC, so SC
*   sees a 4.4 mV/ns ramp and its small devices slew E in a few ns.
* - Delay change with input common mode (0.2 vs 0.6 V): only S1 sees the common mode; its
*   tail is eight L = 2 um units (high output resistance) and its loads are linear, so gain
*   and pole stay put. S2..SC run at a fixed common mode.
* - S2/S3 pairs have their bodies at VDD: at ff, 85 C the LVT threshold at short L is so low
*   (~0.1 V with body on source) that V_SD = V_SG left the pair in triode (gain 1.4); the body
*   effect raises V_SG to ~0.3 V there. The architecture fixes the well only for the input pair.
* - SC is a pfet_01v8 pair (V_SG ~1 V): with its inputs near 0.26 V its sources sit near
*   1.3 V, above the NMOS mirror's 0.65..0.78 V diode, and its tail keeps >= 0.28 V at
*   ss, 0 C, 1.62 V. Minimum-size SC and M9 devices keep E's capacitance low (the main
*   speed lever found). Their mismatch is divided by ~28 when referred to the input.
* - PSRR: every stage is differential and referred to VSS; the tails are VBP units from VDD,
*   so VDD ripple moves only common modes.
*
* Bias contract: VBP comes from the core; a pfet_01v8 W = 2 L = 2 with source at VDD and gate
* at VBP carries 1.0 uA (+-30% over corners) when saturated. Every tail and load here is one
* such unit, repeated (no scaled copies): S1 8, S2 4, S3 4, SC 4, F load 1 = 21 units,
* about 20 uA from VDD (the F load conducts only while F is low).
*
* Operating point, balanced inputs at 0.4 V, bias stand-in (benches/cmp.sp):
*   node     tt 1.8 V 27 C   ss 1.62 V 0 C   ff 1.98 V 85 C
*   CS1      0.86            1.00            0.67
*   A1/B1    0.20            0.19            0.22
*   A2..B3   0.26            0.25            0.28
*   CSC      1.28            1.33            1.17
*   G = E    0.72            0.78            0.65
*
* Junction areas: ad = as = W * 0.29, pd = ps = 2 * (W + 0.29) per finger. Matched devices are
* repeated instances, one per finger/unit, no m=. Wire loads are estimates (C elements marked)
* and go when the block is drawn.
*
* Ports: VDD VSS; EN (in: 1.8 V CMOS, high on, low off); INP (in: RAMP); INN (in: VIN); OUT
* (out: CMP, to the controller); VBP (in: the core's bias, gate of every tail and of F's load).
* Off state (EN low; VBP then sits near VDD, the core's diodes MBP1/MBP2 at zero current, so all
* 21 bias units are off): the
* resistor loads take A1..B3 to VSS, and the pairs' sources float on their (off) tails. What
* is left is the output: with XTL off nothing holds F, and E, no longer driven by SC, would
* float on its own capacitance; E high would turn M9 on, pull F low and raise CMP. MFU pulls
* F to VDD, so the output inverter holds OUT (CMP) low and the controller's input never
* floats; MED pulls E to VSS, so M9 is off and does not fight MFU. G needs no switch: the
* diode MNG holds it at the level of the (off) tail's leakage, and MNE's drain E is at VSS.
* EN_B comes from the static inverter MENP/MENN.

.subckt lakra_cmp VDD VSS EN INP INN OUT VBP

* ---- off state (EN low). EN_B from a static inverter: its input is a gate only; minimum W,
* L 0.5 (as in the core) so the half that is off leaks at the junction floor.
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MFU: F to VDD with EN low, so OUT (CMP) is held low. Fights nothing once E is low. Minimum W,
* L 0.5: on, it adds one small drain to F beside XTL's; its leakage there is nothing against
* XTL's 1 uA.
XMFU F EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MED: E to VSS with EN_B high, so M9 is off. Minimum W (E's capacitance sets the delay: one
* small drain more), L 0.5 so its leakage from E is nothing against SC's 2 uA a side.
XMED E ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- S1: input pair, pfet_01v8_lvt, well (body) on the common source CS1 -------------------
* Tail: 8 bias units = 8 uA, 4 uA a side at balance. L = 2 units keep the tail current flat
* while CS1 moves 0.4 V with the input common mode (delay change 0.2 vs 0.6 V).
XT1_0 CS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1_1 CS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1_2 CS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1_3 CS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1_4 CS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1_5 CS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1_6 CS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1_7 CS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pair: 8 fingers W = 4 L = 1 a side (32 um2): offset sigma ~2.7 mV from the kit's LVT
* mismatch (10.9 mV um), gm/Id ~15 at 0.5 uA a finger; gate capacitance seen by RAMP stays
* ~20..50 fF (measured in benches/cmp.sp). L = 1 um for a threshold above the short-channel
* roll-off and for 1/f noise.
XM1P_0 A1 INP CS1 CS1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1N_0 B1 INN CS1 CS1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1P_1 A1 INP CS1 CS1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1N_1 B1 INN CS1 CS1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1P_2 A1 INP CS1 CS1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1N_2 B1 INN CS1 CS1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1P_3 A1 INP CS1 CS1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1N_3 B1 INN CS1 CS1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1P_4 A1 INP CS1 CS1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1N_4 B1 INN CS1 CS1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1P_5 A1 INP CS1 CS1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1N_5 B1 INN CS1 CS1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1P_6 A1 INP CS1 CS1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1N_6 B1 INN CS1 CS1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1P_7 A1 INP CS1 CS1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1N_7 B1 INN CS1 CS1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Loads: res_high_po 0.35 um x 50 um, ~51 kohm: 4 uA x 51 kohm = 0.2 V, leaving the pair
* V_SD >= ~0.25 V with INP at 0 V (tt, ss); gain gm R ~3.
XR1P A1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=50
XR1N B1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=50
* wire load estimate: n-well of the 16 pair fingers (~200 um2) to substrate, on CS1
CW_CS1 CS1 VSS 25f

* ---- S2: LVT pair, bodies at VDD (see header), R loads ---------------------------------------
* Tail 4 units; 4 fingers W = 4 L = 0.5 a side (8 um2): its offset (~5 mV) is divided by S1's
* gain; L = 0.5 for output resistance at ff, 85 C.
XT2_0 CS2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2_1 CS2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2_2 CS2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2_3 CS2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2P_0 A2 A1 CS2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2N_0 B2 B1 CS2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2P_1 A2 A1 CS2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2N_1 B2 B1 CS2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2P_2 A2 A1 CS2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2N_2 B2 B1 CS2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2P_3 A2 A1 CS2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2N_3 B2 B1 CS2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Loads ~131 kohm: 2 uA x 131 kohm = 0.26 V
XR2P A2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=130
XR2N B2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=130

* ---- S3: LVT pair, bodies at VDD, R loads ------------------------------------------------------
* Tail 4 units; 2 fingers W = 4 L = 0.35 a side: small, so A2/B2 see little capacitance;
* its offset is divided by S1 x S2 (~9).
XT3_0 CS3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3_1 CS3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3_2 CS3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3_3 CS3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3P_0 A3 A2 CS3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3N_0 B3 B2 CS3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3P_1 A3 A2 CS3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3N_1 B3 B2 CS3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR3P A3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=130
XR3N B3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=130

* ---- SC: pfet_01v8 pair (well on CSC) with NMOS mirror: differential to single-ended E -----
* INP up -> A1 down -> A2 up -> A3 down: MCE (gate A3) takes more of the tail and E rises.
* Tail 4 units. Minimum-size devices: E's capacitance sets how fast E crosses M9's threshold.
XTC_0 CSC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTC_1 CSC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTC_2 CSC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTC_3 CSC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCE E A3 CSC CSC sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCG G B3 CSC CSC sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG G G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE E G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Output: NMOS common source (same device as the mirror, one unit of load) and inverter ----
* M9 at 1 uA trips with E just below G (mirror at 2 uA): E -> F gain ~ -100, F swings rail to rail.
XM9 F E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTL F VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Inverter: drives the adc_bridge input and 5 fF; P:N = 2:1 so it trips near VDD/2.
XMNO OUT F VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPO OUT F VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- wire load estimates (removed when the block is drawn) -----------------------------------
* wire load estimate: input lines to the 8-finger pair
CW_INP INP VSS 2f
CW_INN INN VSS 2f
* wire load estimate: stage outputs (short local wires)
CW_A1 A1 VSS 2f
CW_B1 B1 VSS 2f
CW_A2 A2 VSS 1f
CW_B2 B2 VSS 1f
CW_A3 A3 VSS 1f
CW_B3 B3 VSS 1f
CW_E E VSS 1f
CW_G G VSS 1f
CW_F F VSS 1f
CW_OUT OUT VSS 2f
.ends lakra_cmp
