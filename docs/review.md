# Lakra: design review findings and the runs that show them handled

The design review of the plan (Lakra design review, one round; its table of findings R1 to
R11) and a second review of the plan (cases found by reading; below) each named a fault and
the test or run that should show it handled. This table gives, for each, what this project
runs and what it gave.

**Runs.** Unless a row says otherwise: `signoff sim signoff/lakra.toml BENCH --corner C`
(C = tt, ss_cold, ff_hot), 2026-12-24, on the schematic netlists of commit 2d82c0e (spice/
has not changed since); conv and ripple re-run with the benches of commit 1bf9322. Every
figure is from the **schematic**; nothing is drawn or extracted yet.

| # | finding (short) | handled by | run and result |
|---|---|---|---|
| R1 | A flat VREF is not M4's ZTC point | The core is designed for a flat I(M4) (sweeps at three corners; derivation in spice/lakra_core.spice). M4, M7, M8 are one W 3.2 / L 20 unit; M4 runs at 2.2x the density of M7/M8. | trim bench drift_pct (0..85 C x 1.62..1.98 V, trimmed at 27 C): 0.21 / 0.25 / 0.24 % at tt / ss_cold / ff_hot (row at most 2). Core sweep: coretemp bench, I(M4) spread 0.19 / 0.24 / 0.22 %, plotted in docs/plots/core_temp.png. **Handled.** |
| R2 | No headroom for a cascode under the PMOS mirror | The amplifier drives VG and holds IZ at VHOLD; no NMOS cascode. Every channel bench refuses a run with \|IZ - VHOLD\| > 5 mV or VG within 0.2 V of a rail (benches/lakra_bench.py check_on_state and the hold check through the ramp; ramp.sp, trimdac.sp, loopamp.sp, loopcore.sp, headroom.sp). | loopamp phase margin 49.4 / 50.9 / 50.4 deg with the operating point checked first. Operating point at ss_cold, 1.62 V, 0 C, RAMP held at 0.85 V (headroom bench): VG 0.632 V (0.632 V from the nearer rail), output unit V_SD 0.278 V (source) and 0.492 V (cascode), I(RAMP) changes -0.018 % from RAMP 0.4 to 0.85 V; tt and ff_hot in the datasheet table of the README. In 30 mismatch samples at tt every sample holds IZ within 5 mV (ramp bench): this took the amplifier's input pair to 256 um2 a side (docs/notes.md). **Handled.** |
| R3 | Comparator input range short of full scale | lakra_cmp: pfet_01v8_lvt input pair with its well on its common source. | conv converts 0.78 V at every corner (own row code_top, 241.6..257.6): see the README's table (conv runs). cmp bench: delay change from 0.2 to 0.6 V of common mode -0.07 / -0.06 / -0.09 ns (0.1 LSB = 2 ns). **Handled.** |
| R4 | Code wraps at the bottom; top codes lost | Controller: floor at 0, code 0 when CMP is high at release, 256 + L counts before 255, and a ceiling at 255 (the logic bench found the same wrap at the top; docs/notes.md). | logic bench (benches/logic.sh, cases in tests/cases/ctrl_cases.txt: CMP high from the start, first high at counts 0..3 and 254..257, never high): failures 0, reset_unknowns 0. Planted fault ctrl_code_wrap (tests/faults) is caught by it. conv at 0 V (own row code_zero, at most 8): see the README's table. **Handled.** |
| R5 | Untrimmed slope over +20 % at ff_hot | Budget as a product per corner; code-32 slope 4.2 % below 0.15625 V/us at tt; the core's corner spread of I(M4) -1.9 / +5.1 % at ss / ff (narrow MLC fingers, docs/notes.md). | ramp bench: 0.14975 / 0.13117 / 0.17776 V/us at tt / ss_cold / ff_hot (row 0.125..0.1875). **Handled.** |
| R6 | Trim base on the range limit; step margin below bench precision | B = 94 whole units of one device; groups steered to RAMP or to a dump, never off; trimdac reads I(RAMP) at RAMP = 0.4 V by DC operating points, ratios only; the arithmetic is in lakra_bench.dac_figures. | trimdac: range 25.099 / 25.097 / 25.100 % (at least 25), largest step 0.797 / 0.797 / 0.797 % (at most 0.8), smallest step 0.795 / 0.795 / 0.796 % (at least 0). pytest: tests/test_lakra_bench.py test_dac_known_units (94 units: 25.10 %, 0.797 %; 94.5 units: exactly 25.000 %), the worst step in either place, and missing, garbled, preset and repeated values failing. **Handled.** |
| R7 | Corner span budget leaves out drift | Drift held to the budget at the conversion points (trim bench above). | conv span_codes at three corners: see the README's table (row span_corners 124..132, span_tt 126..130). **Handled** where the README's table shows it met. |
| R8 | Supply part of the drift unsupported | VREF moves at most 0.5 mV over 1.62..1.98 V (own row psrr_dc at least 51 dB); M4's V_DS fixed by VHOLD. The first cut moved 2.2 mV (44 dB): fixed by cascoding MLC (docs/notes.md). | psrr bench psrr_dc_db: 78.9 / 75.8 / 100.8 dB (VREF moves -0.041 / -0.058 / -0.003 mV). **Handled.** |
| R9 | Ripple bench under-reads | Fit c + A cos(phi - phi0) to the four phases, print \|c\| + A in LSB from dt x the measured slope; the ripple bench also runs at the corner's trimmed code (second review, case 1) and releases RST 40 us into the ripple (a further under-read found here: docs/notes.md). | pytest test_ripple_fit_phi0_45 (phi0 = 45 deg) and test_ripple_needs_four_phases pass. The row itself, ripple_mid, is **unmet**: 1.66 / 2.55 / 1.51 LSB (docs/attempts/ripple_mid.md; signoff/pending). |
| R10 | Failed measures and dead cores pass | Sentinels per code and per measure (trimdac post script, lakra_bench's measure), missing or repeated values fail; channel benches print nothing unless the core is on, the amplifier holds IZ and the ramp crossed 0.6 V. | With the start-up removed by tests/faults/core_no_startup.patch (applied to a copy), at tt, 2026-12-24, netlists of 1bf9322: **startup** prints nothing (core off: VREF 11 mV after 200 us); **ramp** prints nothing (RAMP never reached 0.6 V); **idd** prints nothing (VREF 0.10 V). All three fail, as the review asked. The same patch is the [[fault]] core_no_startup of signoff/lakra.toml (row startup_vref), so `signoff run` plants it each time. An earlier core (before MSU4 and the sized mirrors) settled in its on state in the DC operating point even without the start-up, and ramp and idd then passed with it removed; only the startup bench, which starts from 0 V, caught it. **Handled.** |
| R11 | Reset switch driven the wrong way | Two inverters from RST to the switch gate: RST high shorts C_R. | ramp bench checks RAMP within 5 mV of 0 during RST: 0.61 / 0.63 / 0.70 mV. **Handled.** |

## Second review of the plan

Cases found by reading the plan and the specification (nothing simulated by the reviewer).

| # | case | handled by | run and result |
|---|---|---|---|
| 1 | The ripple row ran at the untrimmed code, where a corner's slope moves the crossing time T, and the error (proportional to \|sin(pi x 1 MHz x T)\|) can read 2.5 times too small at ss_cold or vanish. | The ripple bench first finds the corner's trim code at 27 C and 1.8 V (as the trim bench does), then runs the clean and rippled crossings at that code at the corner's temperature and supply. Own row ripple_at_trim: the slope there is within 3 % of 0.15625 V/us, so 0.4 V is crossed near 2.56 us. | ripple_at_trim: -0.36 / -0.07 / +0.23 % at tt / ss_cold / ff_hot (trim codes 37 / 56 / 17). **Fixed.** (The ripple row it guards is unmet on its own account: see R9.) |

## Review of the first channel

Findings L1 to L6 of the design review ("Review of the first channel": the project's own
benches run again at the crossings and with other mismatch seeds), then the finds of a review
of the core's and the amplifier's redesign held before they were built (C1 to C3 on the core,
A1 to A3 on the amplifier; the reviewer read the specification, the plan, the design review
and a description of the two changes, and ran the coretemp bench at ss_cold and its own small
decks on the core; its ss decks stopped on a model-check error, so its ss figures were hand
estimates).

**Runs.** Unless a row says otherwise, on commit aaa5610, 2026-12-24, with the core array
**extracted** from its layout (Magic, through signoff) and the other leaves from their
schematics:
- **F1**: `signoff run signoff/lakra.toml` (tt, ss_cold, ff_hot): SIGNOFF OPEN, every row met
  but model_agreement (not built); the three planted faults caught.
- **X1**: `signoff run signoff/crossings.toml` (ss_cold_hv, ff_hot_lv, ss_cold_lv_rclow,
  ff_hot_lv_rchigh): SIGNOFF PASS.
- **K1**: `signoff run signoff/core.toml`: SIGNOFF PASS (DRC, LVS, psrr_10k_core, the layout
  fault).
- **S200**: `make sigma200` (200 mismatch samples at tt, schematic, same netlists).

| # | finding (short) | handled by | run and result |
|---|---|---|---|
| L1 | The trim cannot reach the nominal slope where passives run against transistors (0.1146 V/us at ff, 85 C, 1.62 V, res and cap high) | The core's second loop is referred to a copy of M4 (M4R, overdriven at VX = VREF + I_P R_X) instead of to I_P, so VREF - V_GS8 is a resistor-ratio voltage; every resistor is one res_high_po_0p35 segment length (derivation in the core's header). Core alone, 27 C: res low / high move I(M4) +0.14 / -0.15 %, MOS ss / ff -2.03 / +2.08 % (each within 3 %). | X1, ramp, code-32 slope: 0.1524 / 0.1583 / 0.1718 / 0.1411 V/us at the four crossings (reach with 3 % to spare: 0.1254..0.2094); conv: 0.4 V converts to 127 / 128 / 127 / 128 after trim (120..136), span 127 / 127 / 127 / 128 (124..132). F1: slope_untrimmed 0.1546 / 0.1354 / 0.1793 V/us; slope_trimmed_drift 0.64 / 0.68 / 0.67 % (at most 2); psrr_dc 58.4 / 57.0 / 56.6 dB (at least 51). **Handled.** |
| L2 | ripple_mid unmet (1.66 / 2.55 / 1.51 LSB) | The amplifier's second stage sinks its current out of a diode MD on VDD, so VG is a V_SG referred to VDD and follows VDD at 1 MHz; compensation only at VSS-referred nodes inside the amplifier; VHOLD low-passed at the amplifier's input (lakra_amp's header; docs/attempts/ripple_mid.md, fifth change). | F1, ripple: 0.129 / 0.080 / 0.066 LSB (at most 1). **Handled.** |
| L3 | The core's second loop shows no margin | benches/loopcore2.sp breaks it at VBB (Tian's injection) and prints the worst margin over every 0 dB crossing; rows pm_core2 and pm_core2_crossings (at least 45). | F1: 54.7 / 56.5 / 54.6 deg; X1: 57.2 / 53.9 / 59.3 / 53.6 deg. One 0 dB crossing everywhere. **Handled.** |
| L4 | An ideal source sits inside the core | The core is three leaves (array, TIA, bias); loopcore breaks VG between the TIA and bias leaves, loopcore2 VBB between the TIA leaf and the array, in the benches. No source in any block; the array is drawn and matches its schematic. | K1: LVS match. F1 and X1 run loopcore and loopcore2 on the extracted array: TIA loop 61.5 / 63.4 / 60.4 deg (F1), 59.9..64.8 deg (X1). **Handled.** |
| L5 | Slope sigma passes on one seed only | The core's mismatch budget in its header (MP1/MP2, ML7/ML8 and the ratio devices sized; G = 0.47, see C1). make sigma200 runs 200 samples. | S200: sigma/mean 1.49 % (budget 2 %). F1's 30-sample row: 1.43 % (at most 3). **Handled.** |
| L6 | Amplifier margin thin at the crossings (45.7 deg) | Compensation re-chosen with the diode output (RC 3 / CC 8 / CI 6 tiles; lakra_amp's header). | F1: 63.4 / 64.1 / 61.0 deg; X1: 62.8 / 63.6 / 60.5 / 65.1 deg (at least 45, aim 60). **Handled.** |
| C1 | Referring the second loop to a copy of I(M4) multiplies every VREF error by 1/(1 - G), 2.9 with G = 0.65 | G lowered to 0.45..0.48 over corners and 0..85 C by running the reference copy M4R overdriven at VX (gm/I 4.0 /V against M4's 5.8), so 1/(1 - G) = 1.9; the ratio devices (M8C 2 units, MPZ/MDZ 6/12 fingers, ML7/ML8, MP1/MP2) sized for it; M4R, MVBP and M8C inside the drawn row next to M4 (layout: M8C's pair centred on M4, M4R and MVBP one pitch above and below it). | S200: 1.49 %. **Handled.** Gradients across the row were not simulated (no gradient patch was run). |
| C2 | The reference current I(MVBP) has its drain on VBP, which follows VDD: supply rejection, drift and headroom | The loop's reference is M4R with its drain cascoded by MCR at VC, not MVBP; MPZ is cascoded at VPC; MVBP (VBP for the amplifier and comparator only) is outside both loops. | F1: psrr_dc 58.4 / 57.0 / 56.6 dB, psrr_10k 50.8 / 47.8 / 52.2 dB, slope_trimmed_drift 0.64 / 0.68 / 0.67 %. **Handled.** No headroom print for M4R at ss, 0 C, 1.62 V was added. |
| C3 | A positive path inside the second loop, and benches that could not see a railed loop | G recorded per corner and temperature in the core's header (0.45..0.48); RG/CXF keep the positive path slower than the negative one; loopcore2 (L3) prints margin, DC gain and VBB; every channel bench (ramp.sp and the Python benches) now prints nothing unless VBB is within 20..350 mV (VBB = 0 is the railed loop whose VREF still looks on). | F1 and X1 (loopcore2 above); the start-up from 1 ms and 1 us supply ramps at every corner and crossing: startup_time 45.7 / 79.5 / 37.9 us (F1), 37.3..75.2 us (X1), at most 100; startup_vref within 6e-5 %. **Handled.** |
| A1 | Moving RZ/CC would pin VG to VSS again | Compensation only at VSS-referred nodes inside the amplifier (RC and CC from N1 to VSS, CI at IZ); nothing from VG to VSS but XM6's drain and wires. | loopamp prints the input units' V_SG ripple at 1 MHz: -33.2 / -35.0 / -31.4 dB at tt / ss_cold / ff_hot (run of the amplifier's redesign, schematic, before the core's last change; -25..-37 dB over the corners and crossings there). F1 ripple as in L2. **Handled.** |
| A2 | VG's pole cannot go far above 5 MHz with MD of unit devices | MD sized by its current (16 units of 0.31 uA at tt), crossover lowered to 0.36..0.72 MHz, p_VG at least 10 x crossover; loopamp prints p_VG and I(MD). | loopamp (amplifier's redesign runs, schematic): p_VG 9.3 / 6.8 / 12.4 MHz, 11.8..26 x crossover; I(MD) 5.0 / 3.3 / 7.6 uA; amplifier at most 8.6 uA (budget 15). F1's margins as in L6. **Handled.** |
| A3 | No transient bench would see a ringing amplifier loop | The ramp bench refuses IZ - VHOLD over 1 mV peak to peak during the ramp; loopamp prints the worst margin over every 0 dB crossing and the gain margin; the VG-rail check is joined by a window on N1 (0.3 V .. NT - 0.05 V) in every channel bench. Planted fault amp_ci_one_tile (CI one tile) in signoff/lakra.toml. | F1: amp_ci_one_tile caught by pm_amp. With the same patch at ss_cold the ramp bench printed nothing (the amplifier's redesign runs). **Handled.** |

## Review of the model's plan

Before the model was built, a fresh reviewer read the specification, the plan ("Model"), the
benches it leans on, the controller and the output stage, and hunted faults in the written plan
for the model, its bench and its circuit fault. It ran the headroom bench on three copies of
the output stage (unchanged; the output cascodes' gates on the source devices' gate line; on
VSS) and a ramp variant with crossings from 5 mV to 0.78 V, at tt (nothing else). Its finds,
what was built for each, and the run or test that covers it.

**Runs.** M3: `signoff sim signoff/lakra.toml model --corner tt,ss_cold,ff_hot`, commit 6bb815b,
2026-12-24 (core array extracted, other leaves schematic; the figures are the model's and, for
the agreement, the transistors'). FM: the fault run of `signoff run signoff/lakra.toml --only
faults` on the working tree of 2026-12-24, item out_cascode_bias (the model bench with
tests/faults/out_cascode_bias.patch applied, three corners; that run's other items were
stopped before they ended). pytest: tests/test_model.py.

| # | find (short) | built | test or run |
|---|---|---|---|
| 1 | The comparator's delay counted twice: the cmp bench's offset already holds it | The bench runs the comparator alone at two slopes and five levels and separates static offset and delay (E(s) = v_os + s t_d, model.comparator_split); the crossing adds each once | test_comparator_split_separates_offset_and_delay, test_delay_counted_once; M3: v_os 0.15 / 0.13 / 0.14 mV, t_d 7.8 / 8.8 / 7.8 ns at 0.4 V |
| 2 | A circular fit: the ramp fitted on the very crossing it is compared with, at the trimmed code where 128 comes by construction | The prediction is at code 32 (no trim); the slope is I(RAMP) from DC operating points with RAMP held over the capacitance on RAMP from an .ac, and I_ZTC from the core alone; the ramp's transient gives only the pedestal and a shape term that is zero at both ends | M3: code 129 / 147 / 111 (model) against 129 / 148 / 112 (transistors) |
| 3 | A whole-code difference cannot see errors under 1 LSB | model.agree_time_lsb: the model's trip time minus the transistors' (CMP's rise against the releasing clock edge), over T_clk | M3: -0.17 / -0.12 / -0.28 LSB; FM: -0.74 / -0.28 / -1.97 LSB |
| 4 | RST's release delay: wrong sign, no data | d_rst measured in the controller run (RST's fall against the clock edge that releases it) and added | test_release_delay_sign; M3: d_rst 2.15 ns |
| 5 | The plan's ramp formula did not solve its own equation | model.ramp_voltage and ramp_time solve C_R dv/dt = I0 (1 - lam v) exactly, with the lam = 0 branch | test_ramp_solves_its_equation (RK4, both pedestal signs, 1 uV), test_ramp_lam_positive_is_later, test_ramp_linear_when_lam_zero |
| 6 | The ramp's bend is not the output resistance; codes below 0.1 V unfitted | The bend from eleven crossings 10 mV..0.78 V with VIN at 0.85 V (the comparator untripped), the DC model's own bend taken out | M3: bend up to -1.1 ns (tt), 2.5 ns (ff_hot); model INL 0.063 / 0.053 / 0.125 LSB. The reviewer's 0.20 LSB was read against the 0.2..0.6 V line, not the endpoint fit: not compared further |
| 7 | Comparator delay against level extrapolated to the ends | Offset and delay at VIN 0.02, 0.1, 0.4, 0.7, 0.78 V, interpolated | test_comparator_term_interpolates_both_orders, test_inl_endpoint_delays_in_either_order |
| 8 | The cascode fault fails no binding row for a real reason | The fault out_cascode_bias (MNB2's gate drawn to VDD: VCAS near VSS) fails the project's own binding row inl_model (model.inl_lsb at most 0.5 at every corner; the specification's inl stays a stretch row) | FM: inl_model 0.93 / 0.29 / 2.60 LSB at tt / ss_cold / ff_hot (0.063 / 0.053 / 0.125 without it): caught; model_agreement 2 at ff_hot |
| 9 | Mismatch draws differ between the block decks and the channel | The bench runs at nominal devices only; its docstring says why | - |
| 10 | The supply term from M4's gm, which an extracted run cannot read | I_ZTC(T, V) from the core's own sweep at three supplies (current through a source) | test_ztc_fit_recovers_its_parameters, test_drift_sign_and_reference |
| 11 | Two trim rules | model.trim_code picks the nearest code, the lower on a tie, as the trim bench's search | test_trim_code_matches_the_trim_bench, test_trim_code_tie_takes_lower_code_in_either_order; M3: trim codes 33 / 51 / 16 against the conv bench's 33 / 52 / 16 (F1) |
| 12 | Noise from the comparator only | noise_lsb adds C_R's kT/C and the output units' gate-line kT/C through gm/Id (typed in from the output stage's header); labelled an estimate | test_noise_lsb; M3: 0.042 / 0.038 / 0.048 LSB rms |
| 13 | The planned tests would not catch these slips | Tests as listed in this table, each failing on the one-line slip it names | pytest |
| 14 | CI time; the trim search avoidable | No trim search (code 32); about 3 CPU minutes a corner | M3; CI's time in the README |

## Review of the signed-off channel, and of the power-down plan

The design review's findings S1 to S6 (the channel as signed off) and P1 to P5 (the plan for
power-down and the macro), then the finds of two fault hunts held here before building: W1 to
W6 on the power-down plan as first written, V1 to V4 on taking the core's four bias-line
switches out (docs/notes.md, "Power-down").

**Runs.** CI2: `bash .ci/run` on a clean clone of commit 91d8abe with an empty HOME,
2026-12-25 (its `signoff run` on signoff/lakra.toml and signoff/crossings.toml; core array
extracted, other leaves schematic). HR: `signoff sim signoff/lakra.toml headroom --corner C`,
same netlists. GR: the gradient runs, copies of the channel with the array's schematic and a
threshold shift on each device of the MOS row, ramp bench at the three corners (2026-12-25,
netlists before the off-state switches). CK: `make wake-clocked` (benches/wakeclk.toml, tt).
RV: the second fault hunt's own runs (copies of the decks, four bias switches removed, the
netlists of 91d8abe otherwise).

| # | finding (short) | handled by | run and result |
|---|---|---|---|
| S1 | The README's results said SIGNOFF OPEN where CI said PASS | The README's results are rewritten from CI2's run | README, "Results". **Handled.** |
| S2 | VREF's rejection dips below 40 dB between 10 kHz and 1 MHz | psrr prints psrr_min_db over every .ac point from 10 Hz to 1 MHz; project rows psrr_min and psrr_min_crossings at least 40 dB | CI2: 37.77 / 36.68 / 37.99 dB at tt / ss_cold / ff_hot, 38.45 / 35.40 / 34.71 / 36.54 dB at the crossings: **unmet**, in signoff/pending; cause and eight attempts in docs/attempts/psrr_min.md |
| S3 | CX7 is the channel's largest capacitor and slows the start | Not built here: the compensation is weighed before lakra_core_tia is drawn | **Open**, with the drawing of the core's last two leaves |
| S4 | No gradient across the drawn MOS row; no M4R headroom print | GR: a linear threshold gradient of 1 mV per device pitch (4.77 um) along the row, devices placed as layout/lakra_core_array.tcl places them (M4 at 0, M4R +1, MVBP -1, M8C +-2, M7 at +-3, 6, 7, 10, M8 at +-4, 5, 8, 9). The headroom bench prints M4R's V_DS, V_dsat and their difference | GR: the code-32 slope moves -0.50 / -0.54 / -0.42 % at tt / ss_cold / ff_hot (0.15464 -> 0.15387, 0.13544 -> 0.13471, 0.17935 -> 0.17860 V/us) for 20 mV across the row; M4, M7, M8 and M8C sit about the centre, M4R one pitch off it. HR: M4R's V_DS - V_dsat 0.126 / 0.119 / 0.138 V (V_DS 0.554 / 0.512 / 0.644 V). **Recorded.** |
| S5 | Block files open with long derivations | Not built here | **Open**, with the drawing of each leaf (derivations to docs/design.md) |
| S6 | `make conv-tt` fails on a fresh clone | conv-tt depends on `make layout`; .ci/run runs `make test` and `make conv-tt` on its clean clone | CI2: both commands ran before the sign-off (conv at tt: codes 64 / 128 / 192 / 0 / 250). **Handled.** |
| P1 | Wake in 100 us is out of reach at ss_cold | Wake budget 200 us at every corner and crossing (WAKE_CYCLES 10000 at 50 MHz); the wake bench prints the core's and VGF's settling | CI2: wake_core_us 61.5 / 99.9 / 45.1 us, wake_vgf_us 102.3 / 148.9 / 83.3 us at tt / ss_cold / ff_hot; at the crossings at most 89.0 and 137.6 us; ready at 200 us. The 100 us target (a wake-only bypass of R_F, a faster core start) is **not built**: the wake is 200 us |
| P2 | A code window cannot see a half-settled wake | wake_slope_err_pct, the first ramp against a settled ramp of the same run, within +-0.4 %; the clocked run at tt against its settled code within 1 | CI2: wake_slope_err_pct 0.000 % at every corner and crossing (the first ramp's slope equals the settled one to 1e-11 %). CK: ready 200 us after en; the first conversion 129, the settled one 129 (within 1: met; 35.8 CPU minutes). **Handled** |
| P3 | Held charge leaves DC paths in the off state | X7 to VDD, Z and VBB to VSS, start-up disarmed, amplifier output and N1 and the comparator's F and E pinned; pd starts from the settled on state; planted fault core_z_switch | CI2: idd_pd_ua 0.0044 / 0.0042 / 0.0066 uA at tt / ss_cold / ff_hot, 0.0040..0.0067 uA at the crossings (row at most 1, target 0.1 at tt). The fault (MZD left out) reads 0.57 uA at tt and 11.2 uA at ff_hot (pd, working tree of 2026-12-25): caught by idd_pd at ff_hot in the fault run of CI3 (`bash .ci/run` on a clean clone of a49f15e). **Handled** |
| P4 | CI's budget cannot hold clocked wakes at every corner | The wake deck runs without a clock at every corner and crossing; one clocked run at tt as a make target outside CI; CI's time printed a configuration | CI2's table in the README. **Handled** |
| P5 | A glitch on enable restarts the core behind the controller | enable through two synchroniser flops, en from a flop; every en low aborts and clears ready | logic bench (CI2): the power-down cases of tests/cases/ctrl_power_cases.txt and the timed Icarus test with sub-cycle enable pulses at several phases, failures 0; flow: no violation, setup and hold slack positive. **Handled** |
| W1 | A clocked wake costs about 10 CPU s a clocked us | Measured with PULSE, d_osc and d_source clocks alike; the clocked run is a make target | docs/notes.md. **Handled** |
| W2 | The off current must be read at VDD's source, not summed from branches | pd reads the mean of i(vdd) | pd (CI2). **Handled** |
| W3 | The comparator's E, G and F float with its tails off | MFU pins F to VDD (CMP low), MED pins E to VSS; G sits on its diode | pd: cmp_off_v at most 0.39 mV at every corner and crossing (CI2). **Handled** |
| W4 | A wake that ends in another state moves both ramps alike | wake prints wake_vref_shift_mv, VREF after the wake against the EN-high operating point; project rows within +-0.3 mV | CI2: within +-0.0005 mV at every corner and crossing. It caught, before the fix, the half-on operating points at ss_cold (287..304 mV, docs/notes.md). **Handled** |
| W5 | The wake budget's margin: CC's recharge, the stage times | wake prints wake_core_us and wake_vgf_us | P1's row above; the worst, 148.9 us at ss_cold, leaves 51 us to ready |
| W6 | Short sleeps and a power-up with EN low | RV: the wake deck with longsleep=0 and tsleep 20 ns .. 20 us at ss_cold | RV: the core settles in 18..71 us and VGF in 32..112 us, no half-on state; the start-up fires for sleeps of 1 us and longer, and for 200..600 ns the loop recovers by itself within 35 us. Not in CI (one corner, the reviewer's runs) |
| V1 | The plan's off-state rule and the comments named the four switches | The core's header, lakra_core_bias's and lakra_core_tia's comments rewritten: the bias lines are released to their own diodes' zero-current levels, held by no charge. The plan's own text (architecture, "Power-down") is the specification owner's | Read here. The plan's bullet list still names VG, VPC, VBP and NB as pulled: **open** in the plan |
| V2 | Without the switches the off current decays instead of being cut | Recorded: RV at ss_cold, mean 3.1 uA from 5 to 15 us after EN falls and 0.31 uA from 15 to 35 us (0.69 and 0.06 uA with the switches); 138 pC over 200 us against 45 pC, beside the wake's 14 nC | No row judges it; the datasheet states it |
| V3 | The wake deck starts only from the DC floor; a real sleep leaves VG between | RV's short sleeps (W6) | W6's row |
| V4 | The operating point at ss, 0 C stays marginal | The configurations give ngspice's fallback 300 us (optran), so a fallback ends on, not mid-start | CI2's trimdac at ss_cold needs true gmin stepping at each code, as before the switches; the comparator's noise bench at ss_cold fell back and gave no figure (its DC-only feedback cannot settle in a transient): a reported row with no limit, **not measured** at ss_cold |

## Review of the drawn output stage, amplifier and comparator

Findings met while drawing lakra_out, lakra_amp and lakra_cmp (D1 to D6, D11 to D13, from the
extractions and runs of the drawing itself) and the finds of a fresh fault hunt on the three drawn leaves
(D7 to D10: one reviewer with the specification, the plan, the scripts, the schematics and the
extracted netlists; hand estimates from the extracted capacitances, no simulation). No limit
was eased.

**Runs.** CI6: `bash .ci/run` on a clean clone of commit 872c411 with an empty HOME
(2026-12-25; every leaf but the core's TIA and bias leaves extracted). EX: `signoff extract
signoff/out.toml lakra_out` (and amp, cmp) on the layouts of 9ec9538, capacitances summed by net
pair. RS: the ramp deck of `signoff sim signoff/lakra.toml ramp --corner tt` run with the trim
pins at codes 0, 31, 32 and 63 (output stage extracted; before the shields of 9ec9538 and
after). HD: the headroom bench at tt by hand. DL: the comparator's extracted tt deck of
signoff/cmp.toml run again with one net's parasitic capacitors removed at a time. MT: one cap_mim_m3_1 tile extracted alone with the kit's
Magic rules.

| # | finding (short) | handled by | run and result |
|---|---|---|---|
| D1 | The loop bench probed the output diode MD's sixteen fingers by device name; the extracted amplifier renumbers its devices, so every run was void | loopamp reads the amplifier's supply current through a 0 V source (i_amp_ua, MD plus the tail) | signoff/amp.toml in CI6: pm_amp_drawn met at the three corners (datasheet). **Handled** |
| D2 | The headroom bench probed s_o0, an output unit's source node, by name; the extracted netlist keeps only labelled names | s_o0 labelled in the output stage's layout (one base unit, near the centre) | HD: `signoff sim signoff/lakra.toml headroom --corner tt` on the layouts of 86fa06c printed vsd_src_v 0.299 V, vsd_cas_v 0.651 V (no row judges the bench, so signoff run does not run it). **Handled** |
| D3 | The trim DAC bench took nine CPU minutes a corner: under signoff's compatibility mode (ngbehavior hsa) every DC sweep point starts afresh and needs gmin stepping | The bench steps the code in one transient, 8 us a code, the current read as a mean near each hold's end (docs/notes.md) | By hand at tt: every code's current within 1.2e-5 of a DC operating point a code; CI6: trimdac at every corner, range_pct 25.099 / 25.097 / 25.099 %, step_max_pct 0.7974 / 0.7975 / 0.7980 %, within 0.0015 % of CI2's DC sweep. **Handled** |
| D4 | Each MIM tile carries an extra 79 fF (4.4 %) in the extraction: Magic's rules count the top plate's metal4 over the bottom plate's metal3 beside the MIM device, which the kit's model already covers (MT); so C_R, C_F, CI, CC and CIN read about 4.4 % high | Recorded, not corrected: C_R is not re-centred on the extracted slope (silicon would then run fast); every row holds with the extra capacitance in | The untrimmed slope at code 32 fell 4.6 %, 0.1546 / 0.1354 / 0.1793 to 0.147 / 0.130 / 0.170 V/us at tt / ss_cold / ff_hot (CI2 against CI6), inside 0.125..0.1875; the trim codes rose by about 7 codes. **Recorded** |
| D5 | IZ ran beside RAMP (46.7 fF): 7 nA into the amplifier's input at every ramp, with a settling at the ramp's start; VG carried 319 fF where about 150 fF of wiring was budgeted | A VSS track between IZ and RAMP in every column and in the bus band; VG's lines at minimum width, 4.1 um from VGF's | EX: IZ-RAMP 3.9 fF; VG 312 fF, of which 104 fF is wiring and about 200 fF the 102 units' own gate electrodes (a unit's gate contact strip, about 2 fF a unit); loopamp: VG's pole 7.7 MHz at tt, pm_amp 60.6 deg (CI6). **Handled** (VG's gate part stays: a shorter gate contact would need a new unit) |
| D6 | The comparator's delay doubled when drawn, 8.1 to 17.3 ns at tt (offset 1.27 to 2.73 mV against the row's 3.125) | E's, G's and F's wiring shortened, the SC pair without dummies, ENB away from E (DL: E costs 0.9 ns a fF, the six preamplifier outputs 0.03 to 0.05 ns a fF on about 135 fF) | CI6: cmp_offset_drawn met at the three corners, delay about 16 ns. **Open**: about 12 ns needs S2 folded into two short stacks and R1 beside S1, a new floorplan |
| D7 | C(RAMP) moved with the trim code (design review G1): a steered group's node joined RAMP; slope steps reached 0.909 % | Trim steered at the cascodes' sources (docs/attempts/trim_slope.md) | CI10: slope steps at most 0.799 %, range 25.08 %. **Handled** |
| D8 | RAMP couples 2.4 fF to VGF: every reset edge (RAMP falls from the last input) kicks VGF by up to 0.2 mV, decaying over 7 us, so a conversion depends on the one before by up to about 0.2 LSB (estimate) | C_R's tile rows joined on metal3 across their gaps, the column under the blocks' gap moved | EX: 2.14 fF; of it about 2.1 fF is how Magic extracts a MIM top plate over the gates below (28 aF a gate under a tile, with or without a metal3 or metal2 sheet between: MT's scratch cell), which no layout change here removes. **Open**: no bench runs two conversions back to back |
| D9 | The comparator's output couples 0.17 fF to A3 and 0.013 fF to B3: OUT's rise pushes A3 against the trip | The cmp bench fails a run where OUT makes more than one transition | CI6: cmp at every corner and its 30 samples, one transition each. **Handled** |
| D10 | The reset switch MRST's charge may make a pedestal near 0.3 LSB at 1.98 V (estimate) | The ramp bench prints pedestal_mv | CI6: pedestal_mv 0.67 / 0.77 / 0.22 mV at tt / ss_cold / ff_hot (0.21 / 0.25 / 0.07 LSB); the conversion rows hold with it. **Recorded** |
| D11 | The planted faults on the amplifier and the output stage patched their schematics only; with those leaves extracted, a schematic-only patch no longer reaches the simulation and breaks the layout's match | amp_ci_one_tile and out_cascode_bias change the schematic (and the generator) and the layout script alike, and rebuild the leaf | CI6: both caught (pm_amp, inl_model). **Handled** |
| D12 | The comparator's noise estimate moved with its layout: 56.8 uV at tt on the first drawn comparator (signoff sim cmpnoise, tt, before the delay pass), 17.1 uV on the second, with the same schematic; 51.8 uV on the schematic (CI3) | Not understood: the estimate is .noise at the trip point, divided by a gain of about 129 dB there, and may hang on that operating point more than on the devices | CI6: cmp_noise 17.1 / 13.8 / 26.2 uV (reported, no limit); the model's noise of one conversion uses it. **Open** |
| D13 | CI's CPU time: 216 CPU minutes with the three leaves extracted (a run on 9ec9538), against 141.6 before and the 160 aimed at; the conversions with the controller are the largest part (the main job alone 7.6 CPU minutes at tt) | KLU in every configuration (SPARSE kept for .noise), slopes read with steps of up to 20 ns (trim, conv's trim search, ramp deck), the ramp deck ends at 6.5 us, the crossings convert 0.2, 0.4 and 0.6 V only; lakra.toml runs beside the other configurations | CI6: 186.7 CPU minutes, 27 minutes wall. **Open** (signoff/pending, ci:cpu_minutes) |
| D14 | The datasheet timed a first conversion from the supply, gave both noise figures unqualified and RAMP no load | A first conversion waits for ready; both noise figures named lower bounds; RAMP left unloaded | Text only, no run. **Handled** |

## Fault hunt on the trim steered at the cascodes' sources

Held before the output stage's new steering (each trim group's source nodes joined on S_b and
dumped to VSS, the cascodes always on RAMP) was built, by one reviewer who had the
specification, the plan and the change; small ngspice decks of one 32-unit group with the kit's
models at tt, ss_cold, ff_hot and a few crossings, and hand estimates; no whole-channel run.
No limit was eased.

**Runs.** CI10: `bash .ci/run` on a clean clone (README). EX2: `signoff extract
signoff/out.toml lakra_out` on the layout of commit 694fc5c, capacitances summed by net pair.
SC: `make trimscan TRIMSCAN_CORNER=C` (all 64 codes measured), commit c0ed8c6. TS:
`signoff sim signoff/lakra.toml trimsettle --corner C`, commit c0ed8c6.

| # | finding (short) | handled by | run and result |
|---|---|---|---|
| H1 | A pfet dump switch, held off by only VDD - S_b (about 0.3 V), leaks out of a group that is on: 0.24 nA at ff, 85 C, 1.3 nA at fs, 85 C; the steps would follow the number of bits set (about 0.84 % into code 32 at ff_hot) | The dump switch is an nfet_01v8 0.42 / 1, gate TB = not T: off at V_GS = 0, 2.6..8.2 pA at 85 C (the device alone) | CI10: trim_ratio_step, the mirror ratio's largest step, at most 0.798 % at every corner. **Handled** |
| H2 | A coupling from S_b to RAMP loads RAMP only while the group is dumped, so C(RAMP) moves with the code again; about 0.4 fF is the whole margin | S_b's strips cross RAMP only at RAMP's track, under a VSS plate with VSS li lines beside them; wide shields; no RAMP stub crosses an S line | EX2: S0..S5 to RAMP 0.050, 0.093, 0.182, 0.328, 0.700, 1.377 fF (the old G0..G5: 0.51..3.49 fF); CI10: trim_step met. **Handled** |
| H3 | A code change swings S_b by about 1.5 V and kicks VGF, which settles through R_F C_F: about 0.4 % of I(RAMP) for 0 to 63, left for tens of us | The trim pins are static; the datasheet asks for 50 us after a change | TS: 0.01 % reached 35 / 41 / 28 us after the step at tt / ss_cold / ff_hot (kick 2.1 / 1.9 / 2.2 %). **Recorded** |
| H4 | A superposition from transient slopes may not resolve the rows' margin (0.003 points) | Slopes and currents read at ten digits, each code from its own operating point; a term for each pair of neighbouring bits; code 63 measured against it in every run (own row trim_superposition) | SC at tt / ss_cold / ff_hot: every code within 0.0006 / 0.0005 / 0.0005 % of its superposed slope, every step within 0.0004 / 0.0005 / 0.0003 points (the superposition reads the largest step 0.0003 high). **Handled** |
| H5 | The 6-bit window itself leaves only about 0.4 fF or 0.6 nA of code-dependent error | Recorded | CI10: largest slope step 0.799 % at worst. **Recorded** |

