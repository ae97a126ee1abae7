* lakra_cmp: continuous-time comparator of the Lakra single-slope ADC channel. Hand-written;
* drawn in layout/lakra_cmp.tcl.
* OUT rises when INP (RAMP) passes INN (VIN). No clock, no latch, no hysteresis: three
* resistor-loaded PMOS preamplifiers (S1..S3), a PMOS pair with an NMOS mirror (SC) to one
* high-gain node E, an NMOS common source (M9) to F, and an inverter.
* Ports: VDD VSS; EN (in: 1.8 V CMOS, high on); INP (in: RAMP); INN (in: VIN); OUT (out: CMP,
* to the controller); VBP (in: the core's bias, gate of every tail unit and of F's load).
* Off state (EN low): VBP sits near VDD, so all 21 bias units are off; MFU holds F at VDD, so
* OUT (CMP) stays low, and MED holds E at VSS, so M9 does not fight MFU.
* No wire loads: the layout's extraction brings them.
* Derivation: Lakra design notes, section lakra_cmp.

.subckt lakra_cmp VDD VSS EN INP INN OUT VBP

* ---- off state (EN low)
* EN_B from a static inverter: minimum W, L 0.5 so the half that is off leaks at the junction floor
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MFU: F to VDD while EN is low; minimum W (one small drain on F), L 0.5: its leakage is
* nothing against XTL's 1 uA
XMFU F EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MED: E to VSS while EN is low; minimum W (E's capacitance sets the delay), L 0.5: its
* leakage is nothing against SC's 2 uA a side
XMED E ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- S1: input pair, pfet_01v8_lvt, well (body) on the common source CS1
* Tail: 8 bias units (8 uA); L 2 keeps the current flat while CS1 follows the input common mode
XT1_0 CS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1_1 CS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1_2 CS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1_3 CS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1_4 CS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1_5 CS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1_6 CS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1_7 CS1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pair: 8 fingers W 4 / L 1 a side (32 um2): offset sigma ~2.7 mV (lvt, 10.9 mV um), gm/Id ~15;
* L 1 for a threshold clear of the short-channel roll-off and for 1/f noise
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
* Loads: res_high_po 0.35 x 50 um (~51 kohm): 4 uA give A1/B1 ~0.2 V, low enough to keep the
* pair saturated with INP at 0 V; gain gm R ~3
XR1P A1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=50
XR1N B1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=50

* ---- S2: LVT pair, bodies at VDD (at ff, 85 C, body on source left it in triode), R loads
* Tail: 4 bias units
XT2_0 CS2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2_1 CS2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2_2 CS2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2_3 CS2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pair: 4 fingers W 4 / L 0.5 a side: its offset (~5 mV) is divided by S1's gain; L 0.5 for
* output resistance at ff, 85 C
XM2P_0 A2 A1 CS2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2N_0 B2 B1 CS2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2P_1 A2 A1 CS2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2N_1 B2 B1 CS2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2P_2 A2 A1 CS2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2N_2 B2 B1 CS2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2P_3 A2 A1 CS2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2N_3 B2 B1 CS2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Loads ~131 kohm: 2 uA give A2/B2 ~0.26 V
XR2P A2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=130
XR2N B2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=130

* ---- S3: LVT pair, bodies at VDD, R loads
* Tail: 4 bias units
XT3_0 CS3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3_1 CS3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3_2 CS3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3_3 CS3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pair: 2 fingers W 4 / L 0.35 a side: small, so A2/B2 see little capacitance; its offset is
* divided by S1 x S2 (~9)
XM3P_0 A3 A2 CS3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3N_0 B3 B2 CS3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3P_1 A3 A2 CS3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3N_1 B3 B2 CS3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Loads ~131 kohm, as S2's
XR3P A3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=130
XR3N B3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=130

* ---- SC: pfet_01v8 pair (well on CSC) with NMOS mirror, differential to single-ended E
* INP up -> A1 down -> A2 up -> A3 down: MCE (gate A3) takes more of the tail and E rises.
* Tail: 4 bias units
XTC_0 CSC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTC_1 CSC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTC_2 CSC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTC_3 CSC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pair: minimum size, so E's capacitance stays low (the main speed lever); V_SG ~1 V keeps CSC
* above the mirror's diode; mismatch divided by ~28 at the input
XMCE E A3 CSC CSC sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCG G B3 CSC CSC sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Mirror: minimum size, for E's capacitance
XMNG G G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE E G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- output
* M9: the mirror's device at 1 uA (mirror at 2 uA), so it trips with E just below G; E -> F
* gain ~ -100, F swings rail to rail
XM9 F E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* F's load: one bias unit
XTL F VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Inverter: drives the adc_bridge input and 5 fF; P:N = 2:1 so it trips near VDD/2
XMNO OUT F VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPO OUT F VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lakra_cmp
