* lakra_core: bandgap-TIA reference core of the Lakra channel. Hand-written. Not listed in
* signoff: it joins the core's three leaves, each in its own file, and the channel
* (spice/lakra.spice) and the benches include it.
*   lakra_core_array  the matched devices, drawn in layout/: the 3x3 PNP array (Q1, Q2 x 8),
*                     R_XA/R_XB, R3A/R3B, R1, RCA/RCB, RG, the caps CA and CXF, and the row of one
*                     nfet unit cell: M4, M7 x 8, M8 x 8, M8C x 2, M4R, MVBP
*   lakra_core_tia    the TIA's cascodes, PMOS load and gain stage (output VG); the second loop's
*                     comparison at Z (MCR, MDZ/MPZ, MCZ, CZ) and the follower that drives VBB
*   lakra_core_bias   the PMOS sources on VG, the cascode biases, VC, VBP and the start-up
* The TIA loop is broken in its bench at VG (between lakra_core_tia and lakra_core_bias), the
* second loop at VBB (between lakra_core_tia and lakra_core_array): no source sits inside a
* block (benches/loopcore.sp, benches/loopcore2.sp).
*
* Job: hold M4 (nfet_01v8, one W 3.2 / L 20 unit, gate VREF, source VSS, drain IZ) at its
* zero-temperature-coefficient gate voltage, so that I_ZTC = I(M4) ~ 2.03 uA stays flat over
* 0..85 C and the supply, and moves by at most 3 % with the MOS corner and with the resistor
* corner, each on its own. The amplifier holds IZ at VHOLD, so M4 copies the V_DS of the TIA pair
* M7/M8 (one unit cell with M4: same W, L and model bin, every finger its own instance).
* Technique: the bandgap-TIA reference (its Section III, equations (13), (14)): a TIA holds the two
* bipolar branches' nodes A and B equal; R1 carries a PTAT current; VREF = V_GS(M7/M8) plus a
* resistor-ratio drop, so a global threshold shift moves VREF with M4's own threshold.
*
* Branches (tt, 27 C, 1.8 V, DC operating point of this netlist alone, IZ held at VHOLD):
*   MP1, MP2 (8 strings of 2 x pfet_01v8 W 2 / L 16, cascoded by lvt W 2 / L 1 at VPC): I_P = 0.66 uA
*   MP1 -> VX -> R_XA -> VREF -> R3A -> A = emitter of Q1 (1 unit) and RCA to VBB
*   MP2 -> T2 -> R_XB -> T2M -> R3B -> B -> R1 -> E2 = emitters of Q2 (8 units) and RCB to VBB
*   With V_A = V_B (the TIA) and RCA = RCB: I_R1 = V_T ln 8 / R1 (PTAT), I_RC = V_EB1 / R_C (CTAT),
*     I_P = I_R1 + I_RC; VREF - V_A = I_P R3 (0.088 V) and VX - VREF = I_P R_X (0.176 V) are
*     resistor ratios times V_T ln 8 and V_EB1: they do not move with the resistor corner.
*   TIA: M7 (gate A) and M8 (gate B), 8 units each, drains cascoded by MC7/MC8 at VC (VHOLD =
*     0.45 V, D8), lvt mirror ML8 (diode) -> ML7 at X7 (CX7), gain stage M9 -> MN9/MN10 -> MPD
*     (VG): sets I_P until I(M7) = I(M8), i.e. V_A = V_B within the TIA's offset.
*   Second loop (sets the PNP bases VBB, so it sets M8's current density):
*     negative path  VBB -> B -> M8C (2 units at M8's gate) -> Z
*     positive path  VBB -> A -> VREF -> VX -> M4R (1 unit, gate VX through RG/CXF) -> MCR -> MDZ
*                    (12 lvt fingers, diode) -> MPZ (6 fingers) -> Z
*     Z -> follower MSF -> VBB. It settles where I(M8C) = I(M4R) / 2: M8 runs at 1.12 uA a unit.
*   So VREF = V_GS8(k' I(M4R)) + I_P R3 = 0.776 + 0.088 = 0.864 V, and M4 carries 2.03 uA.
*
* Why the loop is referred to a copy of M4 and not to I_P (Lakra design review, "Review of the first
* channel", L1):
*   With M8's current set as k I_P (I_P ~ 1/R), V_GS8 and VREF followed the resistor corner:
*   I(M4) +11.7 / -8.4 % at res low / high (G x dR/R with G = 0.65), which the MOS corner had been
*   tuned to cancel where the locked corners pair them. Referred to a copy of M4, the loop holds
*   VREF - V_GS8 to a resistor-ratio voltage: res low / high now move I(M4) +0.14 / -0.15 %.
*   The price is a positive path inside the loop of gain G = (gm/I)_M4R / (gm/I)_M8C: every error
*   of VREF is multiplied by 1 / (1 - G), every ratio-device error by G / (1 - G).
*   G cannot be made small by running M8 sparse: V_A = VBB + V_EB1 >= V_EB1 (the bases cannot go
*   below VSS), so M8's V_GS is at least V_EB1 (0.72 V at 0 C) plus a margin for VBB; that keeps
*   M8 near 1 uA a unit (gm/I 8.6 /V at 27 C) at ff, 0 C, and VBB's floor there (52 mV) binds.
*   The change instead lowers the reference copy's gm/I: M4R's gate sits at VX = VREF + I_P R_X,
*   0.18 V above VREF, where its gm/I is 4.0 /V (M4's is 5.8). G (core alone, 1.8 V):
*     corner   0 C    27 C   85 C
*     tt       0.48   0.47   0.45
*     ss       0.48   0.47   0.45
*     ff       0.48   0.47   0.46
*   1 / (1 - G) = 1.9 against 2.9 in the trial that took M4R at VREF (G = 0.65).
*   M4R is not M4: M4's own threshold error reaches I(M4) once, not amplified; M4R's reaches it
*   G / (1 - G) = 0.9 times. M4R's drain is cascoded (MCR at VC) so neither it nor MPZ (MPZK at
*   VPC) follows VDD; MVBP (VBP for the amplifier and comparator) is outside both loops.
*
* Derivation of the ZTC (architecture, "The technique, and what SKY130 changes"): the kit's
* nfet_01v8 mobility exponent is not the paper's -2, so the design aims at a flat I(M4). The unit
* cell's ZTC point (a sweep of one unit at V_DS 0.44 V): 1.97 uA at 0.86 V (tt), 1.99 uA at 0.88 V
* (ss), 1.96 uA at 0.84 V (ff), flat over 0..85 C. The resistor segment length (one 17.5 um
* segment for R1, R3 and R_X: 5 : 7 : 14 segments), R_C's length and VC's resistor RH were chosen by
* a Nelder-Mead search over sweeps of this core alone at 0, 27 and 85 C at tt, with ff at 0 C for
* VBB's floor (decks not committed), then checked at ss and ff and at res low and high:
*   I(M4) nA (core alone, 1.8 V, res and cap nominal)
*   corner   0 C      27 C     85 C     spread   against tt at 27 C
*   tt       2042.6   2032.7   2043.9   0.56 %
*   ss       2000.9   1991.5   2003.0   0.58 %   -2.03 %
*   ff       2085.6   2075.0   2086.2   0.54 %   +2.08 %
*   tt, 27 C, res low / high: +0.14 / -0.15 % (0..85 C: within +0.17 / -0.15 %)
*   VBB 67 / 111 / 211 mV at tt, 0 / 27 / 85 C; 53 mV at ff, 0 C (the floor).
* Supply: VREF moves 0.6 mV over 1.62..1.98 V (tt, core alone); the channel's psrr bench gives
* psrr_dc 58.4 / 57.0 / 56.6 dB at tt / ss_cold / ff_hot (row at least 51), 55.3..59.9 dB at the
* crossings. The coretemp bench (5 C steps, the corner's supply and passives): I(M4) spread
* 0.58 / 0.54 / 0.60 % (a bow: minimum near 35 C); the trim bench's drift 0.64 / 0.68 / 0.67 %.
*
* Mismatch (kit Vt mismatch; sensitivities from +1 mV on each group's gates, tt, 27 C, core alone;
* sigma of I(M4) in %, taken with M8C at 4 units and MPZ at 12 fingers; the two at today's 2 and 6
* scaled by sqrt 2): MP1 0.61, MP2 0.63, ML7 0.46, ML8 0.46, MDZ 0.34, MPZ 0.49, M7 0.30, M8 0.30,
* M8C 0.33, M4 0.25, M4R 0.21; resistors (R3A 0.28, R1 0.29, R_XA 0.18): 0.44; in all about
* 1.5 % (the core alone, 150 mismatch samples with the 4 / 12 sizing: 1.34 %). The PMOS sources
* MP1/MP2 lead: their ratio sets the bipolar currents' ratio, and 1 % of it moves the PTAT
* voltage by V_T x 1 % (2.4 % of I(M4) per mV). The channel's ramp
* bench, 200 mismatch samples at tt (make sigma200, schematic): slope sigma / mean 1.49 % (budget
* 2 %, row 3 %; 30 samples, CI's row: 1.43 %).
*
* Loops (the channel around the core; benches/loopcore.sp, loopcore2.sp; schematic; Tian's
* current term taken as Ti = iy/ix):
*   TIA loop     61.4 / 63.7 / 60.1 deg at tt / ss_cold / ff_hot, 59.6..65.0 at the four
*                crossings (CX7, 24 tiles)
*   second loop  56.2 / 58.1 / 56.0 deg, 54.9..61.2 at the crossings (CZ, 4 tiles); one 0 dB
*                crossing everywhere
*   The two loops meet at A and B: the TIA moves B in common mode, the second loop moves A and B
*   differentially where their time constants differ. CX7 keeps the TIA loop under the second
*   loop, CA brings A's time constant towards B's, and RG/CXF keep the positive path slower than
*   the negative one. VG, loaded by the 32 gates of MP1/MP2, is driven by MPD and MN10 of 8 units
*   each, which puts its pole well above the TIA loop's crossover (with one unit it sat near
*   70 kHz and the TIA loop had 22..29 deg).

* Changes from the paper, and why:
* - pnp_05v5 (the kit's vertical PNP, collector = substrate), Q1 : Q2 = 1 : 8 for a 3x3 array
*   with Q1 in the centre; the bases sit at VBB (53..220 mV over the corners and 0..85 C), set by
*   the second loop above, not tied to VSS.
* - res_high_po_0p35 for every resistor (one width, so the kit's width terms cancel in the
*   ratios); R1, R3 and R_X of one 17.5 um segment, so their ratios are counts at every corner and
*   temperature (the kit's head resistance has no temperature coefficient and its own corner).
* - 1.8 V supply: PMOS sources with lvt cascodes from VPC; the stacks of MP1/MP2 are as long as the
*   source-to-cascode headroom at ss, 0 C, 1.62 V allows (VG 0.39 V there).
* - M7, M8, M8C, M4R, MVBP and M4 are one W 3.2 / L 20 unit (8 + 8 + 2 + 1 + 1 + 1): L 20 for low
*   mismatch and the model bin that M4's ZTC was found in; M7/M8 at 512 um2 each (>= 200).
* - MC7/MC8 cascode the TIA pair at VC (MVC diode + RH), so VHOLD = 0.41..0.52 V over the corners
*   is set by VC and a V_GS, not by VDD; the amplifier copies it onto M4's drain.
* - Start-up: MSU1/MSU1B (two pfet W 0.42 / L 20 in series, gate VSS) pull SU up; once the core
*   runs, MSU2 (a mirror of NB) sinks more than that and SU sits near VSS (15..45 mV), so MSU3
*   (pulls VG low) and MSU4 (pulls VPC low) are off (pA). In the zero-current state NB = 0, SU
*   rises and MSU3/MSU4 start the core. The positive path cannot hold the second loop at zero:
*   with VBB at 0, V_A = V_EB1 and VREF ~ 0.78 V, so M4R conducts and Z rises. The start-up
*   releases at about a quarter of I_P (MSU2 against MSU1 at ss, 0 C, 1.62 V) and the core
*   finishes on its own. CX7 (tied to VDD) would hold X7 high through the supply's rise: MSU5
*   pulls X7 low while SU is high, the start-up's own direction. 36..77 us from the fast supply
*   step over the corners and crossings, the slowest at ss_cold (row at most 100 us).
*
* Off state (EN low; the switches sit in lakra_core_tia and lakra_core_bias, the drawn array
* has none). The rule: every device whose source sits on a rail has its gate driven to its
* off level, and no capacitor is left holding a gate on. lakra_core_tia pulls X7 to VDD (CX7
* is tied to VDD: it then holds no charge, and X7 sits where a supply ramp leaves it): M9, and
* with it MN9/MN10, is off, and the diode MPD takes VG up to its zero-current level, so MP1,
* MP2, MPH and MPB carry only leakage; each bias line then sits at its own diode's
* zero-current level, driven by that diode and held by no charge: NB (MNB) near VSS, so MNPC,
* MSU2 and MNBB are off; VPC (MPCD) and VBP (MBP1/MBP2, MVBP's gate following VREF to VSS)
* near VDD, so the lvt cascodes and every tail on VBP are off; with MPH off, RH takes VC to
* VSS. (Four pull switches on VG, VPC, VBP and NB were tried first and taken out: with them
* ngspice's operating point of the channel failed at ss, 0 C, docs/notes.md.) lakra_core_tia
* also pulls Z to VSS (CZ would hold Z near 0.6 V for milliseconds and the follower MSF would
* drive 0.6 uA at tt, 11 uA at ff_hot into VBB) and VBB to VSS. The start-up is held disarmed:
* its pull-up chain MSU1/MSU1B has its gates on EN_B (open with EN low, so it draws nothing)
* and MSUD holds SU low, so MSU3, MSU4 and MSU5 do not pull VG, VPC and X7 against the off
* state. EN rising opens the switches and re-arms the start-up, which starts the core from
* its zero-current state as after a supply ramp. Each
* switch is one minimum-width device of L 0.5 on a node it drives to a rail; the figures (off
* current, wake, and the on-state rows with the switches in place) are in the datasheet.
*
* Current from VDD (tt, DC operating point of the core alone): 36.8 uA (budget <= 45 uA); the
* channel's idd bench: 70.6 uA at tt.
* Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29) um. No wire loads inside the
* core yet (its nodes are local; estimates come with the layout).
.subckt lakra_core VDD VSS EN VREF IZ VHOLD VBP
Xarr  VSS VBB VX VREF T2 IZ VHOLD D8 VBP D4R D8C lakra_core_array
Xtia  VDD VSS EN VHOLD D8 VC VPC NB VG VBB D4R D8C SU lakra_core_tia
Xbias VDD VSS EN VG VX T2 VC VPC NB VBP SU lakra_core_bias
.ends lakra_core
