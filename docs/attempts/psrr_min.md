# psrr_min: attempts

Row (the project's own, from the design review's S2): psrr_min_db, the lowest rejection of
VDD at VREF from 10 Hz to 1 MHz on the psrr bench's .ac grid (20 points a decade), at least
40 dB at every corner (signoff/lakra.toml, psrr_min) and crossing (signoff/crossings.toml,
psrr_min_crossings). Status: **unmet**, listed in signoff/pending. The product keeps the
core as it was signed off (no attempt below is in it); the figures of record are CI's
(README, "Results"). On the working tree of 2026-12-25 before CI, with the off-state
switches in place (`signoff sim signoff/lakra.toml psrr --corner C`, and crossings.toml;
core array extracted, other leaves schematic): 37.77 / 36.68 / 37.99 dB at tt / ss_cold /
ff_hot; 38.45 / 35.40 / 34.71 / 36.54 dB at ss_cold_hv / ff_hot_lv / ss_cold_lv_rclow /
ff_hot_lv_rchigh; the minimum sits at 63 kHz at tt.

## Cause

The dip sits near the TIA loop's crossover. Below it the loop holds VG a fixed V_SG under
VDD, so the PMOS sources (MP1, MP2, MPH, MPB, all on VG) carry no supply ripple. Near the
crossover the loop's gain is gone and VG is set by the divider of the gain stage's two
devices on it: MPD's 1/gm to VDD against MN10's output resistance to VSS. VG then follows
VDD by a fraction short of one, the sources' V_SG carries the rest of the ripple, and I_P
moves; VREF follows I_P. A second path: VC = I(MPH) x RH (about 640 kohm), so the same
V_SG error reaches the TIA's cascode gates amplified. Above the dip the capacitances (CX7 to
VDD, the sources' gate capacitance) take over and the rejection rises again.

## Attempts

Runs: copies of the channel's netlists in a scratch folder, the psrr bench at tt and ss_cold
(core array extracted), 2026-12-25; the figure is the rejection at the grid point of the dip
(63 kHz), baseline 37.8 / 36.7 dB. Attempts 1 to 7 were run on the netlists before the
off-state switches, attempt 8 again with them.

1. **MN9/MN10 at L 12 (L 4 before).** MN10's output resistance three times higher moves the
   divider towards VDD: 41.2 / 39.2 dB. The best single change, short at ss_cold.
2. **MN10 cascoded** (an NMOS cascode from NB, 8 units W 2 / L 1): 39.2 / 37.1 dB. The
   cascode's own gate follows NB, which moves with the supply through MPB.
3. **L 20.** 41.0 / 38.2 dB (ff_hot 41.7): past L 12 the gain stage's own pole moves down and
   eats what the output resistance gave.
4. **L 12 with the cascode.** 35.7 / 33.9 dB: worse than either alone.
5. **L 8.** 40.8 / 39.2 dB.
6. **L 12 and MPD of 16 units** (a lower 1/gm on VG's side): 42.7 dB at tt; at ss_cold the
   channel no longer reached its on state in the bench's operating point.
7. **L 12 and two MIM tiles from VC to VSS** (a pole at VC near 70 kHz against RH): 41.7 /
   39.9 dB.
8. **Attempt 7 with the off-state switches, at every corner and crossing** (`signoff sim ...
   psrr`, 2026-12-25): 41.71 / 39.91 / 42.09 dB at tt / ss_cold / ff_hot; 39.54 / 37.58 /
   40.72 dB at ff_hot_lv / ss_cold_lv_rclow / ff_hot_lv_rchigh; ss_cold_hv gave no figure
   (its supply sweep did not reach the on state at 1.62 V). Short at four of seven, and in the
   full run that followed (`signoff run signoff/lakra.toml` and crossings.toml) the channel's
   operating point at ss_cold and ss_cold_lv_rclow came out half on (VREF 0.58..0.63 V, the
   start-up's SU at 0.58 V) in the ramp, loop and pd benches: ngspice's Newton, gmin and source
   stepping all missed the on state and its short transient fallback ended mid-start. With L 4
   the same operating points converge. Withdrawn.

## Why it stays open

Every change to the gain stage's divider lifts the dip by at most about 4 dB, and the worst
crossing needs 5.3 dB. The dip is set by where the TIA loop crosses over, and that is set by
CX7 (24 tiles, the design review's S3): the compensation is to be weighed again before
lakra_core_tia is drawn (architecture, "Every leaf drawn"), and a compensation across the
gain stage would also move VG's supply path. The row stays listed until then.
