* lakra_core: bandgap-TIA reference core of the Lakra channel (hand-written; the resistor
* chains are regular, one line a segment).
*
* Job: hold M4 (nfet_01v8, one W 3.2 / L 20 unit, gate VREF, source VSS, drain IZ) at its
* zero-temperature-coefficient gate voltage, so that I_ZTC = I(M4) ~ 2.0 uA stays flat over
* 0..85 C and the supply. The amplifier holds IZ at VHOLD, so M4 copies the V_DS of the TIA
* pair M7/M8 (one unit cell with M4: same W, L and model bin, every finger its own instance).
* Technique: the bandgap-TIA reference (its Section III, equations (13), (14)): a TIA holds the
* two bipolar branches' nodes A and B equal; R1 carries a PTAT current; VREF = V_GS(M7/M8) plus
* a PTAT-weighted drop, so a global threshold shift moves VREF with M4's own threshold.
*
* Branches (tt, 27 C, 1.8 V, from a DC operating point of this netlist alone, IZ held at VHOLD):
*   PMOS sources MP1, MP2, MPZ, MPH, MPB: one unit each (pfet_01v8 W 2 / L 8, cascoded by
*     pfet_01v8_lvt W 2 / L 1 at VPC), gate VG, I_P = 1.07 uA each.
*   MP1 -> VREF -> R3A -> A = emitter of Q1 (1 unit) and RCA to VBB
*   MP2 -> T2   -> R3B -> B -> R1 -> E2 = emitters of Q2 (8 units) and RCB to VBB
*   With V_A = V_B (the TIA) and RCA = RCB, Q1 and the R1 branch carry equal currents, so
*     I_R1 = V_T ln 8 / R1 = 0.75 uA (PTAT), I_RC = V_EB1 / R_C = 0.32 uA (CTAT),
*     I_P = I_R1 + I_RC = 1.07 uA,      V_A = V_B = 0.748 V,  V_EB1 = 0.672 V.
*   TIA: M7 (gate A) and M8 (gate B), 4 units each, drains cascoded by MC7/MC8 at VC (drains at
*     VHOLD = 0.444 V and D8), PMOS mirror ML8 (diode) -> ML7 at X7, 7 lvt fingers W 2 / L 8
*     each (112 um2 a side: the mirror's offset is the TIA's offset, amplified onto VREF by
*     the PTAT weight). X7 -> M9 -> MN9/MN10 ->
*     MPD (diode, VG): IZ-like negative feedback that sets I_P until I(M7) = I(M8), i.e.
*     V_A = V_B within the pair's offset.
*   Second loop (sets the bipolar bases): MLC copies ML8's current, MNC1/MNC2 (W 2 / L 16)
*     mirror it into Z against one PMOS unit MPZ; Z drives VBB (the PNP bases) through the
*     follower MSF. It settles where I(M8) = k I_P with k = 3.31 as run: ML8 is 7 x W 2 / L 8
*     and MLC 8 x W 0.5 / L 8 (14 : 4 in W; the narrow fingers carry less, and that
*     difference moves with the process corner the way that keeps I(M4)'s corner spread
*     small: -1.9% / +5.1% at ss / ff, against -7% / +10% with MLC as 2 x W 2 / L 8).
*     I(M8) = 3.54 uA, 0.89 uA a unit.
*   So   VREF = V_GS8(0.89 uA) + I_P R3 = 0.748 + 0.111 = 0.859 V, and M4 (same unit) at
*        VREF carries 1.97 uA: it runs at 2.2x the current density of M7/M8.
*   Mismatch: VREF's sigma is the channel's slope sigma divided by M4's gm/I (5.8 /V). The
*     ratio devices of both loops are sized for it (first cut: ML W 4 / L 2, MLC W 1 / L 2,
*     MNC W 2 / L 4: VREF sigma 7.9 mV, slope sigma ~4.6%; as now 3.1 mV and 1.8%, ramp bench
*     with 30 mismatch samples at tt).
*
* Derivation of the ZTC (architecture, "The technique, and what SKY130 changes"): the kit's
* nfet_01v8 mobility exponent is not the paper's -2, so the design aims at a flat I(M4), not a
* flat VREF. The PTAT weight (R3 against R1), the CTAT share (R_C) and M8's density (the MLC
* ratio) were chosen from sweeps of this core alone at 0, 27, 55, 85 C at tt, ss (1.62 V, res
* and cap high) and ff (1.98 V, low), IZ held at VHOLD. Grid over R3 segment L 40..56 um and
* R_C segment L 80..96 um, and five ML/MLC geometries (sweeps of this core alone, decks not
* committed); chosen R3 = 4 x 54 um, R_C = 24 x 88 um. The coretemp bench (benches/
* coretemp.sp, 0..85 C in 5 C steps; plot docs/plots/core_temp.png) then gave:
*   corner   I(M4) nA at 0 / 25 / 55 / 85 C        spread
*   tt       1972.0 / 1968.5 / 1968.7 / 1970.0      0.19 %
*   ss_cold  1931.4 / 1930.8 / 1933.0 / 1935.3      0.24 %
*   ff_hot   2073.4 / 2069.1 / 2069.6 / 2071.7      0.22 %
* Supply: VREF 0.859245 / 0.859215 / 0.859204 V at VDD 1.62 / 1.80 / 1.98 V (tt, 27 C, core
* alone), a 0.04 mV move. Before MLC had its cascode MLCK the move was 2.2 mV (44 dB): see
* docs/notes.md.
*
* Changes from the paper, and why:
* - pnp_05v5 (the kit's vertical PNP, collector = substrate), Q1 : Q2 = 1 : 8 for a 3x3 array
*   with Q1 in the centre (the layout plan); the bases sit at VBB (about 76 mV), set by the
*   second loop above, not tied to VSS.
* - res_high_po throughout (low tempco, high sheet); R1, R3A/R3B and RCA/RCB are repeated
*   segments of one width each, so matched pairs are the same geometry.
* - 1.8 V supply: PMOS sources are pfet_01v8 at L 8 (low current, high output resistance)
*   with an lvt cascode from VPC; VPC = VDD - 1.03 V keeps the source at V_SD ~ 0.39 V.
* - M7, M8 and M4 are the same W 3.2 / L 20 unit (4 + 4 + 1): L 20 for low mismatch and the
*   model bin that M4's ZTC was found in; the architecture asks >= 200 um2 for M7/M8 in total
*   (4 x 64 um2 = 256 um2 each).
* - MC7/MC8 cascode the TIA pair at VC = 1.19 V (MVC diode + RH), so VHOLD = 0.44 V is set by
*   VC and a V_GS, not by VDD; the amplifier copies it onto M4's drain.
* - CX7 (5 x cap_mim_m3_1 30 x 30 um, about 9.2 pF, X7 to VDD) is the TIA loop's dominant
*   pole: without it the loop rang (phase margin -29 deg at 14.9 MHz); with it 68 deg at
*   224 kHz at tt as now (benches/loopcore.sp; see docs/notes.md).
* - Start-up: MSU1 (pfet W 0.42 / L 20, gate VSS) pulls SU up with ~0.5 uA; once the core runs,
*   MSU2 (a mirror of NB) sinks more than that and SU sits near VSS, so MSU3 (which pulls VG
*   low, turning the PMOS sources on) and MSU4 (which pulls the cascode bias VPC low) are off
*   (~0.1 pA each). In the zero-current state NB = 0, SU rises, and MSU3 and MSU4 start the
*   core: both the sources' gates and their cascodes' gates must be pulled.
* - VBP: MVBP (an M4 unit, gate VREF, 1.97 uA) into two diode-connected pfet_01v8 W 2 / L 2:
*   1.0 uA per unit for the amplifier's and comparator's tails (a temperature-flat bias).
* - VLB / ILB: the loop-break probe of benches/loopcore.sp (ac values lbv, lbi; 0 V and 0 A
*   and no effect in the channel).
*
* Current from VDD (tt, DC operating point of the core alone): 22.7 uA: five PMOS units 5.4,
* MPD 1.1, M9 1.1, ML7/ML8 7.1, MLC 1.1, MSF (VBB follower), MBP1/2 2.0, MSU1 0.5, MPCD 1.1 uA
* (budget <= 45 uA).
* Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29) um. No wire loads inside the
* core yet (its nodes are local; estimates come with the layout).
.subckt lakra_core VDD VSS VREF IZ VHOLD VBP lbv=0 lbi=0
* ---- output transistor: the ZTC device, one unit of the M4/M7/M8 cell
XM4 IZ VREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
* ---- TIA pair, 4 units a side (common-centroid with M4 in the layout plan)
XM7_0 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7_1 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7_2 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7_3 VHOLD A VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_0 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_1 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_2 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM8_3 D8 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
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
* the diode MPD that is the PMOS sources' gate line (VGD, joined to VG by the probe VLB)
XM9 N9 X7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN9 N9 N9 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN10 VGD N9 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD VGD VGD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
* ---- bipolar pair, collectors on VSS: Q1 one unit, Q2 eight
XQ1 VSS VBB A sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_0 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 VSS VBB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
* ---- R3A / R3B: 4 x 52 um res_high_po_0p69 each (~100 kohm), the PTAT weight on VREF
XR3A0 VREF R3A_1 VSS sky130_fd_pr__res_high_po_0p69 l=54.0
XR3A1 R3A_1 R3A_2 VSS sky130_fd_pr__res_high_po_0p69 l=54.0
XR3A2 R3A_2 R3A_3 VSS sky130_fd_pr__res_high_po_0p69 l=54.0
XR3A3 R3A_3 A VSS sky130_fd_pr__res_high_po_0p69 l=54.0
XR3B0 T2 R3B_1 VSS sky130_fd_pr__res_high_po_0p69 l=54.0
XR3B1 R3B_1 R3B_2 VSS sky130_fd_pr__res_high_po_0p69 l=54.0
XR3B2 R3B_2 R3B_3 VSS sky130_fd_pr__res_high_po_0p69 l=54.0
XR3B3 R3B_3 B VSS sky130_fd_pr__res_high_po_0p69 l=54.0
* ---- R1: 3 x 50 um res_high_po_0p69 (~72 kohm): V_T ln 8 / R1 = 0.75 uA
XR10 B R1_1 VSS sky130_fd_pr__res_high_po_0p69 l=50.0
XR11 R1_1 R1_2 VSS sky130_fd_pr__res_high_po_0p69 l=50.0
XR12 R1_2 E2 VSS sky130_fd_pr__res_high_po_0p69 l=50.0
* ---- RCA / RCB: 24 x 88 um res_high_po_0p35 each (~2.1 Mohm), the CTAT share V_EB1 / R_C
XRCA0 A RCA_1 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA1 RCA_1 RCA_2 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA2 RCA_2 RCA_3 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA3 RCA_3 RCA_4 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA4 RCA_4 RCA_5 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA5 RCA_5 RCA_6 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA6 RCA_6 RCA_7 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA7 RCA_7 RCA_8 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA8 RCA_8 RCA_9 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA9 RCA_9 RCA_10 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA10 RCA_10 RCA_11 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA11 RCA_11 RCA_12 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA12 RCA_12 RCA_13 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA13 RCA_13 RCA_14 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA14 RCA_14 RCA_15 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA15 RCA_15 RCA_16 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA16 RCA_16 RCA_17 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA17 RCA_17 RCA_18 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA18 RCA_18 RCA_19 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA19 RCA_19 RCA_20 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA20 RCA_20 RCA_21 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA21 RCA_21 RCA_22 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA22 RCA_22 RCA_23 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCA23 RCA_23 VBB VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB0 B RCB_1 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB1 RCB_1 RCB_2 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB2 RCB_2 RCB_3 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB3 RCB_3 RCB_4 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB4 RCB_4 RCB_5 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB5 RCB_5 RCB_6 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB6 RCB_6 RCB_7 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB7 RCB_7 RCB_8 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB8 RCB_8 RCB_9 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB9 RCB_9 RCB_10 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB10 RCB_10 RCB_11 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB11 RCB_11 RCB_12 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB12 RCB_12 RCB_13 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB13 RCB_13 RCB_14 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB14 RCB_14 RCB_15 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB15 RCB_15 RCB_16 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB16 RCB_16 RCB_17 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB17 RCB_17 RCB_18 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB18 RCB_18 RCB_19 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB19 RCB_19 RCB_20 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB20 RCB_20 RCB_21 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB21 RCB_21 RCB_22 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB22 RCB_22 RCB_23 VSS sky130_fd_pr__res_high_po_0p35 l=88.0
XRCB23 RCB_23 VBB VSS sky130_fd_pr__res_high_po_0p35 l=88.0
* ---- VC for the TIA cascodes: MPH unit into MVC diode over RH (4 x 100 um 0p35, ~400 kohm)
XMVC VC VC SVC VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRH0 SVC RH_1 VSS sky130_fd_pr__res_high_po_0p35 l=100.0
XRH1 RH_1 RH_2 VSS sky130_fd_pr__res_high_po_0p35 l=100.0
XRH2 RH_2 RH_3 VSS sky130_fd_pr__res_high_po_0p35 l=100.0
XRH3 RH_3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100.0
* ---- VBP: an M4 unit at VREF (2.0 uA) into two pfet diodes, 1.0 uA per W 2 / L 2 unit
XMVBP VBP VREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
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
* ---- loop-break probe (benches/loopcore.sp); 0 V, 0 A in use
VLB VG VGD DC 0 AC {lbv}
ILB VSS VGD DC 0 AC {lbi}
.ends lakra_core
