* lakra_core: bandgap-TIA reference core of the Lakra channel. Hand-written. Not listed in
* signoff: it joins the core's three leaves, each in its own file, and the channel
* (spice/lakra.spice) and the benches include it.
*   lakra_core_array  the matched devices, drawn in layout/: the 3x3 PNP array (Q1, Q2 x 8),
*                     R1, R3A/R3B, RCA/RCB, and the row M4, M7 x 4, M8 x 4, MVBP
*   lakra_core_tia    the TIA's cascodes, PMOS load and gain stage (output VG), and the second
*                     loop's comparison at Z with the follower that drives VBB
*   lakra_core_bias   the PMOS sources on VG, the cascode biases, VC, VBP and the start-up
* The TIA loop is broken in its bench at VG (between lakra_core_tia and lakra_core_bias), the
* second loop at VBB (between lakra_core_tia and lakra_core_array): no source sits inside a
* block.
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
*
* Current from VDD (tt, DC operating point of the core alone): 22.7 uA: five PMOS units 5.4,
* MPD 1.1, M9 1.1, ML7/ML8 7.1, MLC 1.1, MSF (VBB follower), MBP1/2 2.0, MSU1 0.5, MPCD 1.1 uA
* (budget <= 45 uA).
* Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29) um. No wire loads inside the
* core yet (its nodes are local; estimates come with the layout).
.subckt lakra_core VDD VSS VREF IZ VHOLD VBP
Xarr  VSS VBB VREF T2 IZ VHOLD D8 VBP lakra_core_array
Xtia  VDD VSS VHOLD D8 VC VPC NB Z VG VBB lakra_core_tia
Xbias VDD VSS VG VREF T2 VC VPC NB Z VBP lakra_core_bias
.ends lakra_core
