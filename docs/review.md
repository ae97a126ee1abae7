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
