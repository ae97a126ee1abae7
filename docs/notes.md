# Lakra design notes: failures met, with cause and fix

Each entry: what was run, what failed, why, and what changed.

## Controller (rtl/lakra_ctrl.sv)

- **Code wrapped to 0 for a trip in the last count.** Run: the logic bench
  (benches/logic.sh, Verilator, tests/cases/ctrl_cases.txt) on the first cut. Case trip = 256.5
  cycles gave code 0, expected 255. Cause: the trip is seen at count 258 = 256 + latency, and
  8'(258 - 2) truncates 256 to 0, the same wrap that the design review's R4 found at the bottom.
  Fix: a ceiling at 255 beside the floor at 0. The planted fault
  tests/faults/ctrl_code_wrap.patch puts the bug back and the logic bench catches it.
- **vlnggen made no named library from .sv files.** Run: `ngspice vlnggen lakra_cosim.sv
  lakra_ctrl.sv`. It names its output after the first file ending in .v, and with none it
  wrote a library called `.so`. Fix: the Makefile copies the sources to build/cosim/*.v first.

## Reference core (spice/lakra_core.spice)

- **The TIA loop rang.** Run: benches/loopcore.sp at tt on the first cut: phase margin -29 deg
  at 14.9 MHz (the transient showed VREF oscillating). Cause: the loop's poles at X7, VG and
  the PMOS sources' gates were all of the same order; nothing dominated. Fix: CX7, 5 x
  cap_mim_m3_1 30 x 30 um (~9.2 pF) from X7 to VDD. Trials at 0.3 / 1 / 3 / 5 / 10 / 30 pF gave
  no usable figure / -16 / 27 / 61 / 78 / 87 deg; 5 MIM squares give 76 deg at 216 kHz at
  tt (75 deg ss_cold, 78.5 deg ff_hot). A cap at VG (5 pF) or an extra 10 pF at Z did not help.
- **VREF moved 6 mV/V with VDD (psrr_dc_db 44.4 dB, own row at least 51 dB).** Run:
  benches/psrr.sp at tt (VREF -2.16 mV from 1.62 to 1.98 V), then a DC supply sweep of the core
  alone. Cause: I(ML8), the TIA pair's current, fell 1.8% over the sweep while the second
  loop's copy MLC held its current: MLC (pfet_01v8_lvt W 1 / L 2) had its drain on a diode at
  0.68 V, so its V_SD (1.2 V at 1.8 V) followed VDD and its output conductance moved the
  ML8 : MLC ratio, hence M8's current density and V_A. Fix: MLCK, an lvt cascode from VPC
  (W 8 / L 0.5, body on its source for a low V_SG), which holds MLC at V_SD 0.65 V (ML8 sits
  at 0.73 V). VREF now moves 0.12 mV over 1.62..1.98 V (core alone). The changed ratio moved
  M8's current density and so the ZTC: I(M4)'s spread over 0..85 C went from 0.53% to 1.4% at
  tt. R3 and R_C were re-chosen from a grid at tt, ss_cold and ff_hot (R3 4 x 52 um, R_C
  24 x 88 um): spread 0.29 / 0.63 / 0.63%, I(M4) 1998 nA at tt, 27 C.

- **Slope sigma over budget from the core's ratio devices.** Run: the ramp bench with 30
  mismatch samples at tt: VREF sigma 7.9 mV, so about 4.6% of slope (row slope_sigma: sigma/
  mean at most 3%). Cause: VREF = V_GS8 + I_P R3 carries the TIA's offset (the lvt mirror
  ML7/ML8, W 4 / L 2: ~4 mV referred to A/B) times the PTAT weight, and M8's current density
  is set by the ratio MLC : ML8 and by MNC1 : MNC2 (W 1 / L 2 and W 2 / L 4: a few % each,
  which moves V_A by that over M8's gm/I). Fix: ML7/ML8 as 7 fingers W 2 / L 8 each, MLC as
  8 fingers W 0.5 / L 8, MNC1/MNC2 W 2 / L 16: VREF sigma 3.1 mV, slope sigma 1.8%.
- **The matched ratio devices tripled I(M4)'s corner spread.** Run: core temperature sweeps at
  three corners after the change above, first with MLC as 2 x W 2 / L 8 (the same finger as
  ML8): I(M4) -7% at ss_cold and +10% at ff_hot against tt (was -3% / +6%), which with C_R's
  corners leaves no untrimmed slope inside 0.125..0.1875 V/us at both ends. Cause: the first
  cut's narrow MLC (W 1 against ML8's W 4) had a width-dependent threshold whose shift across
  corners moved the ratio k the way that cancelled part of the ZTC current's process spread;
  matched fingers removed that. Fix: MLC of narrow fingers again (8 x W 0.5 / L 8), chosen
  among five geometries: -1.9% / +5.1%, then R3 re-chosen (4 x 54 um) for flatness (spread
  0.19 / 0.24 / 0.22% at tt / ss_cold / ff_hot).
- **Start-up took 185 us at ss_cold (row startup_time: at most 100 us).** Run: the startup bench
  at ss_cold (channel from all nodes at 0 V, 1 us supply ramp); tt 17.7 us, ff_hot 10.5 us.
  Waveforms: the start-up pulled the PMOS sources' gate VG low at once, yet VREF crept from
  4 mV to 28 mV over 140 us. Cause: in the zero state NB carries no current, so the cascode
  bias VPC floats up to VDD - |V_T| and the lvt cascodes of every PMOS source (NB's own
  among them) are off; only their leakage, least at ss and 0 C, could start the core. Fix:
  MSU4 pulls VPC low with the same start-up signal SU. Start-up then 14.9 / 12.2 / 9.9 us at
  ss_cold / tt / ff_hot. The planted fault core_no_startup removes MSU4 with MSU1 to MSU3.

### The second loop referred to a copy of M4 (resistor corner; mismatch; loops; start-up)

- **I(M4) followed the resistor corner.** Run: the core alone at tt, 27 C, res low / high:
  +11.7 / -8.4 % (the crossings' slope reached 0.1146 V/us at ff, 85 C, 1.62 V, res and cap
  high, out of the trim's reach). Cause: the second loop set M8's current to k I_P, with I_P ~ 1/R,
  so V_GS8 and VREF moved by G x dR/R (G = 0.65), and the MOS corner had been tuned to cancel it
  where the locked corners pair them. Fix: the loop compares M8's copy M8C with a copy of M4
  (M4R), so VREF - V_GS8 is a resistor ratio times V_T ln 8 and V_EB1: res low / high +0.14 /
  -0.15 %, MOS corner -2.03 / +2.08 % (ss / ff), each on its own (core alone, 27 C).
- **The second loop sat at its rail at ff, 0 C.** Run: the committed core alone at ff, 0 C,
  1.8 V: VBB 9.7 mV, Z 0.22 V (the follower off); no bench looks at VBB, and VREF was still in
  its window. Cause: V_A = VBB + V_EB1, so M8's V_GS must exceed V_EB1 (0.72 V at 0 C) by VBB's
  margin; ff lowers V_GS8 at M8's density. Fix: M8's density is kept near 1.1 uA a unit and the
  search that chose the resistors holds VBB at ff, 0 C above 45 mV (53 mV now); loopcore2
  refuses a run with VBB outside 20..350 mV.
- **A sparse M8 could not lower the positive path's gain.** Run: sweeps with M8 at 0.2..0.5 uA a
  unit (gm/I 12..17 /V): VBB went to its floor at every corner at 0 C. Cause: as above, V_GS8 >=
  V_EB1. Fix: the reference copy M4R is overdriven instead (gate at VREF + I_P R_X, 0.18 V
  higher, gm/I 4.0 /V): G = 0.47 against 0.65 with M4R at VREF.
- **The overdriven copy ran in triode.** Run: the core alone at tt: D4R 0.35 V with M4R's
  overdrive 0.45 V. Cause: MCR (W 4 / L 1) at 4.5 uA dropped VC by 0.75 V, and I_P had fallen with
  R1's change, lowering VC. Fix: MCR W 16 / L 0.5 and RH 4 x 170 um: D4R 0.55 V, VHOLD 0.45 V.
- **Slope sigma 4.6 % in the first cut of the change.** Run: 60 mismatch samples of the core
  alone at tt; then +1 mV on each device group's gates. Cause: the PMOS sources MP1/MP2 (one W 2 /
  L 8 each: 2.4 % each), the lvt mirror ML7/ML8 (1.5 % each) and R1 (three 0p35 segments, 0.6 %),
  all amplified by 1 / (1 - G). Fix: MP1/MP2 as 8 strings of 2 x W 2 / L 16, ML7/ML8 24 x W 2 /
  L 20, M7/M8 8 units each, R1 two strings of ten segments: core alone 1.34 % (150 samples); the
  channel's ramp bench over 200 samples at tt (make sigma200): 1.68 % with the netlists as
  committed, 1.54 % with CA at three tiles (the removed tiles shift every later mismatch draw, so
  the two are separate estimates).
- **The TIA mirror added an offset that moved with temperature.** Run: the core alone at ff,
  85 C: A - B = -1.7 mV (-4.4 mV with a stacked mirror), X7 0.17..0.36 V above X8. Cause: M9 (lvt
  W 1 / L 2) set X7 = VDD - V_SG(M9) at a density unlike the mirror's, so ML7 and ML8 saw
  different V_SD. Fix: M9 lvt W 1.5 / L 16, at an ML finger's density: |A - B| < 0.05 mV at every
  corner.
- **VREF moved 4 mV over the supply range.** Run: the core alone at tt, 1.62 and 1.98 V (18 mV at
  ss, 0 C). Cause: with I_P at 0.66 uA, MSU1 outran MSU2 at 1.98 V, SU rose and MSU3/MSU4 pulled
  on VG and VPC while the core ran. A wider MSU2 (W 8) instead let the DC operating point at ss,
  0 C, 1.62 V, res low rest with the core off (I(M4) 0.15 nA). Fix: MSU1 as two in series:
  0.6 mV over the supply (psrr_dc 56.6..58.4 dB in the channel).
- **Start-up released on the bipolar emitter: stuck.** Trial: MSU2 gated by A instead of NB, so
  the start-up would hold until the bandgap nodes were up. Run: startup at ss_cold: the fast start
  ended with VREF 0.61 V, core half on (tt settled in 144 us). Cause: A rises with the start-up's
  own current before the TIA conducts, so the start-up let go early and the core stayed in a
  low-current state. Kept the NB release.
- **lvt at L = 32 um has no model.** Run: a core with MDZ/MPZ fingers at L 32: "could not find a
  valid modelname". Cause: the kit's pfet_01v8_lvt bins end at L 20 um. Fix: L 20 and more
  fingers.
- **The TIA loop went unstable and the second loop had 22 deg.** Run: loopcore at tt after the
  change: -34 deg at 338 kHz; loopcore2 (new) 21.7 deg at 1.2 MHz. Cause: the MP1/MP2 stacks put
  6.6 pF on VG (a pole near 70 kHz against MPD's 3.2 uS); the TIA drove the second loop through VX
  (I_P R_X moves M4R's gate) faster than the negative path; Z had 0.8 pF; and the loops meet at A
  and B, whose time constants differ. Fix (sweeps of CX7, CZ, M8C's count, an RC on M4R's gate,
  a cap at A): CX7 10 tiles, CZ 4 tiles, M8C two units (MPZ 6 fingers), RG 570 kohm with CXF
  0.8 pF on M4R's gate, CA one tile at A. TIA loop 67..77 deg, second loop 51..54 deg over the
  corners and crossings. (These margins were read with Tian's current term of the wrong sign; read
  right they were 22..29 deg: see "Read with the right sign" below.) Widening MPD and MN10 (the VG pole up) raised the crossover as much and
  did not help. Still open: with the bases held, the TIA loop alone has 14 deg at 112 kHz, which
  shows as a peak near 130 kHz in the second loop's gain and three 0 dB crossings at ss, 0 C
  (1.98 V; 1.62 V with res and cap low).
- **loopcore2 printed a 386 deg margin.** Run: loopcore2 at tt with RG and CA: |T| fell through
  0 dB with the unwrapped phase a turn away. Cause: the phase was taken as unwrapped. Fix: both
  loop benches take the margin in -180..180 deg, and loopcore2 also prints the lowest margin over
  every 0 dB crossing and their count.
- **Start-up slowed to 98 us.** Run: startup at ss, 0 C, 1.62 V, res and cap low, with CA at three
  tiles (5.4 pF): 98.2 us (row at most 100 us); 95.5 us at ss_cold. Cause: the start-up releases
  at about a quarter of I_P, and the core then charges A's capacitance with that current. Fix: CA
  one tile: 71.9 us there, 69.0 us at ss_cold (second loop 53 deg instead of 57).

- **Read with the right sign, the core's loops had 22..29 deg.** Run: loopcore and loopcore2 at
  the three corners and four crossings after the loop benches took Tian's current term as
  Ti = iy/ix (see "Benches"): the TIA loop 22.2..28.7 deg at 80..100 kHz, the second loop three
  0 dB crossings at five of seven corners (the margins above were read with the wrong sign).
  Cause: VG's pole, gm(MPD) (one unit, ~0.5 uA) against the MP1/MP2 stacks' gates, sat near
  70 kHz, under the TIA loop's crossover. Fix: MPD and MN10 as 8 units each (the loop's gain is
  unchanged, VG's pole 8 times higher) and CX7 24 tiles: TIA loop 59.6..65.0 deg, second loop
  53.3..61.2 deg, one 0 dB crossing everywhere (sweeps of the MPD/MN10 count 4/8/16, CZ 2..8 and
  CX7 5..24 tiles at tt, then the chosen one at all seven). CX7 at 10 / 16 tiles gave the second
  loop 39 / 50 deg.
- **Start-up took 107 us with the larger CX7.** Run: startup at ss, 0 C, 1.62 V, res and cap low
  (1 us supply ramp): 107.5 us (row at most 100); 101 us at ss_cold. Cause: CX7, tied to VDD,
  holds X7 at VDD through the supply's rise, and only the TIA mirror's current difference
  (~0.26 uA into 43 pF, ~6 mV/us) brought it down; meanwhile the core sat half started with VBB
  at its floor. Fix: MSU5 pulls X7 low while SU is high (X7 low turns M9 on and pulls VG low,
  the start-up's own direction): 72 us there, 77 us at ss_cold, 36..63 us elsewhere.
- **The start-up fault left a floating node.** Cause: removing MSU1 to MSU4 left SU driven by
  nothing once MSU5 joined it. Fix: the planted fault now drops only the pull-up (MSU1, MSU1B):
  MSU2 holds SU low and the core stays off (startup prints nothing at all three corners).

## Benches

- **A measured vector shadowed a node.** Run: trim, conv and ripple at tt printed "core off:
  VREF 0". Cause: the command benches stored measures as `vref`, `vdd`; a vector of that name
  in the plot is read instead of the node voltage by later measures. Fix: lakra_bench.py keeps
  every measure as m_NAME and refuses a measure line that names no listed figure.
- **psrr lost its readings between analyses.** Run: benches/psrr.sp at tt printed nothing for
  the DC figure. Cause: each analysis makes a new plot, and vectors made with `let` in the
  earlier plot are not seen from the new one. Fix: the readings kept across analyses are
  control variables (`set`).
- **`meas ... max abs(a - b)` is refused.** Run: trim, ripple and startup at tt: "no such
  vector as 'abs(v(xdut.iz)-v(xdut.vhold))'". Cause: ngspice's MAX/MIN measures take a
  vector, not an expression. Fix: the error is formed with `let` first.
- **Trim inside the conversion bench cut its ramp short.** Run: conv at tt: the 0.6 V crossing
  was never found. Cause: with the controller in the loop a conversion ends when RAMP passes
  VIN (0.4 V by default) and RST returns; the slope needs RAMP up to 0.6 V. Fix: VIN is set to
  0.7 V while a slope is measured with the controller running.
- **The ripple bench read the ripple as an amplifier fault.** Run: ripple at tt: "amplifier
  railed: IZ - VHOLD = -10.7 mV". Cause: the on-state check averaged IZ - VHOLD over 300 ns,
  a third of the 1 MHz ripple period. Fix: the window is one whole period (1 us) before RST's
  release, and the ramp's 5 mV hold check runs on the clean ramp only.
- **Reset restored the deck's temperature.** Run: the trim bench at tt printed a drift of
  0.011%; its log showed the same slope at 0, 27, 55 and 85 C. Cause: each transient runs
  after `reset`, and ngspice's reset re-reads the deck's `.temp`, undoing `option temp`. Fix:
  the temperature is set again after every reset, and every transient's "Doing analysis at
  TEMP" line is checked against it (pytest covers the check). The drift at tt then read
  0.25%.
- **The conversion bench's first ramp ran 6% fast.** Run: conv at tt after the ripple filter:
  trim code 28 where the trim bench found 36 (slope at code 32: 0.1616 against 0.1520 V/us).
  Cause: the controller's outputs start at 0 in the operating point, so RST was low there:
  C_R unshorted, RAMP at VDD, the output units in triode; when the controller then raised RST
  the filtered gate line VGF (time constant ~7 us) was still recovering through the ramp.
  The part itself holds RST high while idle. Fix: the bench starts with `.ic v(rst)=VDD`,
  the controller's idle state.
- **The ripple bench read the ripple before it had settled.** Run: a copy of the ripple deck
  at ss_cold with RST released 1.5, 20.5, 40.5 and 60.5 us into the ripple: crossing shifts
  17.9, 47.6, 50.8, 51.1 ns. Cause: the ripple started at t = 0 with the operating point, and
  its effect reaches the ramp through slow paths (the output units' gate filter, ~7 us), so
  the bench read a third of it. Fix: clean and rippled runs release RST 40 us into the run.
  The row ripple_mid then reads 2.55 LSB at ss_cold, unmet: docs/attempts/ripple_mid.md.
- **The comparator's noise bench did not end.** Run: cmpnoise at tt, first cut, which found the
  trip point by a DC sweep of INP in 10 nV steps: every point needed gmin stepping, and after
  20 minutes it was stopped. Fix: a DC-only feedback (an inductor from a follower source)
  puts the comparator at its trip point in one operating point, and the noise input reaches
  INP through 1 F; .noise then sees the loop open. With 1 MH the loop was still closed below
  about 1 kHz (the comparator's gain is ~2e6) and the figure read 2.4 mV; 1e12 H opens it
  (gain flat at 128.6 dB from 10 Hz, figure 52.5 uV at tt).

- **The trimdac bench takes 6.5 minutes a corner.** Run: trimdac at tt (388 s). Cause: under
  the kit's HSPICE-compatible mode (ngbehavior=hsa, which signoff's .spiceinit sets) ngspice's
  DC sweep solves every point from scratch, with gmin stepping each time (the same 8 points took
  11 s without it). A Gray-code sweep (one bit a step) did not help, and a transient staircase
  read 0.1..0.2 % low after 2 us a step, too coarse for a 0.8 % step row. Not fixed: the bench
  keeps its 64 DC points.
- **CI's time went to long transients.** Runs: conv at tt took 13.9 min, ripple 9 min a corner.
  Causes: the trim search made 7 slope runs, each with the controller's 50 MHz clock in the
  loop (five times slower than the PWL deck); every conversion ran 7.5 us whatever VIN; the
  ripple bench ran five 47 us transients. Fixes (the measured quantities unchanged): the trim
  search predicts the code from the code-32 slope and walks to the bracketing pair (3 runs);
  conv trims on the PWL deck and ends each conversion 0.3 us after its predicted crossing;
  runs with an expected slope end once it has passed 0.6 V; ripple takes its four phases from
  four releases in one transient. conv at tt 4.1 min (codes unchanged: 64/128/192/0/250, trim
  37), trim 2.4 min (drift 0.206 %, was 0.21 %), ripple 1.5 min (2.536 LSB at ss_cold on the old
  amplifier, was 2.55); the cmp bench's internal step at most 1 ns (8.6 s, was 59 s; delay
  within 0.03 ns).

## Amplifier (spice/lakra_amp.spice)

- **Its offset failed the channel benches' 5 mV hold check in mismatch runs.** Run: the ramp
  bench with 30 mismatch samples at tt: 16 of 30 samples printed nothing, with |IZ - VHOLD|
  up to 10 mV (design review R2 holds it to 5 mV in every channel bench). Cause: the input
  pair, lvt W 4 / L 1 (4 um2), has ~7.7 mV offset sigma at the kit's LVT matching constant.
  Attempts: (1) 4 fingers W 4 / L 8 a side, mirror W 8 / L 8: 2 of 30 over (5.4, 5.6 mV;
  static offsets, seen in the waveform); (2) 8 fingers a side with the same mirror: 0 of 30.
- **The larger pair cost phase margin.** Run: benches/loopamp.sp at three corners: 46 deg at
  ff_hot with 4 fingers, 43..48 deg with 8 (was 67..72). Cause: the mirror's N0 pole fell
  (64 um2 gates) and the pair's gm rose (the crossover goes with gm x RZ / CI). Raising CI
  alone lowered the margin further (37 deg at ff_hot with 9 pF): it moved the crossover
  towards the RZ-CC zero. Fix: sweeps of CI x RZ x CC at tt and ff_hot; CC 3 tiles (5.4 pF),
  CI 6 tiles (10.8 pF), RZ 6 segments (~280 kohm): 49.4 / 50.9 / 50.4 deg.
- **The loop bench's Tian formula had the current run's sign wrong.** Run: benches/loopamp.sp
  on the Miller amplifier, a copy of it broken at IZ (between the mirror's input branch and the
  amplifier) instead of VG, and a test circuit of known loop gain (1000 with poles at 100 kHz
  and 15.9 MHz, driven through 10 kohm into 1 pF). With Ti = -iy/ix (iy the current into the
  driver's side) the test circuit's T was wrong above its second pole (1.25 at 25 MHz, phase
  -63 deg, against 2.15 at -147 deg), and the two break points gave 49.4 and 41.9 deg at tt.
  Cause: the returned current is the current out of the driver, -iy, so Ti = iy/ix. Fix:
  Ti = iy/ix; the test circuit's T is then exact and the two break points agree to 0.01 dB and
  0.01 deg. The Miller amplifier's margin was 41.9 deg at tt, not 49.4 (pm_amp: at least 45).
  benches/loopcore.sp reads the core's loop with the same formula.
- **The amplifier held VG against VSS, so the mirror's input units rectified the supply ripple
  (ripple_mid 1.66 / 2.55 / 1.51 LSB).** Cause and attempts: docs/attempts/ripple_mid.md. Fix:
  the second stage sinks its current out of a PMOS diode MD on VDD, so VG is a V_SG referred to
  VDD and follows VDD at 1 MHz; compensation only at VSS-referred nodes inside the amplifier
  (RC + CC from N1 to VSS, CI at IZ), nothing from VG to VSS but XM6's drain and the wires.
  Ripple bench: 0.076 / 0.153 / 0.064 LSB at tt / ss_cold / ff_hot.
- **A diode of wide fingers carried a fifth of the expected current.** Run: loopamp on the
  first cut, MD 4 x pfet_01v8 W 4 / L 1: 0.17 uA a finger at tt (W/L 48 times a unit's, 8.8
  times its current), VG pole 1.5 MHz, 23 deg. Cause: the units (W 0.42) sit at a lower
  threshold than wide devices (the kit's narrow-width shift): at the units' V_SG a W 4 finger
  carries 43 nA per square against 235 for W 0.42. Fix: MD of narrow short fingers, 16 x
  W 0.42 / L 0.5: 0.31 uA and 1 fF each, gm(MD) 68 uS, VG pole 9.3 MHz at tt.
- **VHOLD's ripple and the core's response came into the loop through the input pair.** Run:
  loopamp with VDD driven (ac), RC 4 / CC 6 / CI 6: the input units' V_SG ripple -9..-11 dB at
  1 MHz at ss_cold and at the 1.62 V crossings (aim at most -12), margin 46..51 deg. VHOLD
  carried -17 dB of the supply at 1 MHz, and the loop made IZ follow it through CI (0.2 uA at
  1 MHz); the pair's gate capacitance also coupled IZ into VHOLD, where the core responds near
  0.6 MHz (a dip of 4 dB in the loop gain there). Fix: INN through RI (about 0.93 Mohm) with
  CIN (1.8 pF) to VSS, a 90 kHz low-pass at the pair's gate, no DC current: V_SG ripple
  -25..-37 dB at 1 MHz, margin up 8..13 deg at every corner and crossing.
- **A small second stage left a 4.3 mV offset at ff, 85 C, 1.62 V, res and cap high.** Run:
  loopamp's op, XM6 2 x W 2 / L 1 with a 1 uA tail: N1 0.64 V against N0 0.51 V, IZ - VHOLD
  -4.3 mV (the channel benches' limit is 5 mV, before mismatch). Cause: N1 must carry XM6's
  V_GS at MD's 6.4 uA, and the pair, at 0.5 uA a side and 85 C, had too little V_SD left to
  keep its gain. Fix: XM6 4 x W 2 / L 0.5 (W/L 16): N1 0.05..0.08 V above N0, offset at most
  1.5 mV there.
- **The crossover could not move up to save capacitor area.** Run: loopamp at ff_hot,
  ss_cold_hv and ss_cold_lv_rclow with RC 4..5 segments and CC / CI 3..6 tiles: crossovers
  0.9..2 MHz, 29..53 deg. Cause: above about 0.7 MHz the input units' cascodes (a pole near
  5 MHz at 20 nA), the pair's mirror and the VG pole take the phase that the RC zero gives
  back. Fix: crossover 0.36..0.72 MHz with RC 3 segments, CC 8 and CI 6 tiles (60.4..65.9 deg);
  the price is 15 capacitor tiles, 13,500 um2, against 9 before.

## Output stage (spice/gen_lakra_out.py)

- **1 MHz supply ripple moved the code by 3.6 LSB (row ripple_mid: at most 1).** Run: the
  ripple bench at tt (20 mV at 1 MHz through 1 ohm, trimmed code 36): crossing shifts of
  -21, +72, +14, -66 ns at the four phases. Cause: the amplifier holds VG against VSS above
  its loop's crossover (about 1.2 MHz), so the ripple appears almost whole on every source
  device's V_SG; at gm/Id ~ 15 that is a ~30% ripple on the ramp current. Fix: the output
  units (base and trim) take their gates from VGF, VG through a low-pass referred to VDD
  (R_F ~640 kohm, C_F ~9.2 pF to VDD, corner ~23 kHz). At DC VGF = VG; the input units and
  the amplifier's loop are unchanged (loopamp 70 deg, was 67). The ripple bench then read
  0.73 LSB at tt (shifts 5.7, 3.1, 10.0, 14.5 ns).

## Core array layout (layout/lakra_core_array.tcl)

- **A MOS unit vanished from the extraction.** Run: `signoff extract signoff/core.toml` on the
  first cut: 11 nfets where the schematic has 12, and two floating li straps. Cause: each unit
  was generated at (0,0) and then moved; the move east put the second unit exactly on the
  first, Magic refused it ("would end up on top of an identical copy"), and the next move
  shifted the first unit instead. Fix: the box is set at each device's final lower-left corner
  before the generator is called, with no move, and the script stops if an instance is
  missing.
- **The script misread its own bounding box.** Run: `make layout`: the script's geometry check
  stopped it. Cause: with `units microns`, `cellname property ... FIXED_BBOX` returns microns,
  not internal units. Fix: the check compares in microns.
- **A one-segment chain's two ends clashed.** Run: the script on a copy with R1 as a single
  segment: its own check stopped it ("drops B and E2 ... clash"), both ends' metal3 lines on one
  x. Fix: a chain with an odd number of segments takes its top end over the upper ring on
  metal2 to a metal3 line right of the array.
- **The layout plot did not render.** Run: docs/plots/plot_layout.py: KLayout's
  `save_image_with_options` refuses `None` as the box. Fix: `db.DBox()`.

Redrawn for the re-centred core (the array's netlist gained M4R, MVBP and M8C in the row, the
R_X chains with the VREF tap, R1 as two strings, RG and the MIMs CA and CXF):

- **Every block landed at the wrong offset.** Run: `make layout` on the first cut of the
  redraw; blocks overlapped their neighbours' drops. Cause: the search for the leftmost x at which
  a block's metal3 drops clear the others compared the block's drops, drawn at x = 0, with drops
  already placed at absolute x. Fix: the trial drawing is made at the column's real edge.
- **Metal3 spacing errors (m3.2 / met3.2).** Run: signoff's DRC (KLayout deck and Magic's full
  rules) on the redraw. Cause: drops of one net 0.25..0.66 um apart (two VSS drops, two VXF
  drops) were let through, since only different nets were checked for clearance. Fix: drops of
  one net either overlap (under 0.5 um apart) or stand at least 0.8 um apart.
- **MIM spacing errors (capm.2b_a, capm.11).** Run: the same DRC. Cause: the top plate's via3
  sat 1.2 um below the bottom plate. Fix: it sits 2.0 um below, and other nets' drops keep
  1.5 um from a plate.
- **The planted layout fault no longer applied.** Run: `signoff run signoff/core.toml`: "hunk
  FAILED". Cause: the script was rewritten. Fix: the patch was remade; its condition uses the
  unit's position rather than a one-shot flag, because the script draws each block twice (on
  trial, then for real).

## Error model (model/lakra.py, benches/model.py)

- **A deck's title was read as an ngspice error.** Run: the model bench at tt: "ngspice:
  Circuit: model bench: lakra_cmp alone, trip error at two slopes". Cause: the sessions refuse
  any printed line with the word "error" in it (lakra_bench.fatal_lines), and ngspice echoes
  the title. Fix: the title says "trip point".
- **Vector elements could not be echoed.** Run: the same: "&i4[0]: no such variable". Cause:
  ngspice's `$&` takes a vector's name, not an indexed one, nor i(...). Fix: each value is
  copied into a scalar with `let` first.
- **The INL at ff_hot did not cover the code range.** Run: the model bench at ff_hot: "the code
  range is not covered by the input range". Cause: the INL was taken at code 32, where ff_hot's
  slope (0.179 V/us) needs 0.92 V for 256 codes. Fix: the INL is taken at the model's own trim
  code at the corner (the current scaled by the DAC's unit count, the times by its inverse).
- **The planted cascode fault failed no binding row.** Run: the model bench at tt on a copy
  with MNB2's gate on VDD: INL 0.063 -> 0.94 LSB, agreement still 0 (the transistors' code
  129 both ways), and the reviewer's headroom runs showed the trim absorbing the slope change.
  Cause: the model follows the fault (its bend is measured), and the specification's inl is
  a stretch row. Fix: the project holds the model's INL to 0.5 LSB at every corner as its own
  binding row (inl_model), which the fault fails.

## Plots and the coretemp bench

- **"27 C" read at 29 C.** Found while the datasheet's curves were made: coretemp.sp and
  plot_coretemp.py took I(27 C) as 0.2 I(25 C) + 0.8 I(30 C), which is I at 29 C. Cause: the
  weights were swapped. Fix: 0.6 I(25) + 0.4 I(30) in both. No row reads it. I(M4) moves by
  0.7 nA (0.03 %) from 25 to 30 C at tt (run ct_tt), so the normalisation moved by about 0.01 %;
  vref_v's change was not computed.

## Power-down (EN, the off-state switches, the controller's wake)

- **vlnggen read the parameter as its own option.** Run: `ngspice vlnggen -GWAKE_CYCLES=1 ...`
  to build the conversion benches' controller with a one-cycle wake: ngspice took -G as an
  option of its own and stopped. Fix: `ngspice -- vlnggen -GWAKE_CYCLES=1 ...` (the Makefile's
  build/cosim_conv); the product's library build/cosim keeps the RTL's default.
- **A clocked wake costs half an hour of one core.** Run: the wakeclk bench (the controller in
  the loop through d_cosim) with a PULSE clock, a d_osc clock and a d_source clock read from a
  file: all about 10 CPU s a clocked microsecond, since every clock edge is an analog time
  point; the wake alone is WAKE_CYCLES x 20 ns = 200 us. Fix: the wake at every corner and
  crossing is a deck without the clock (benches/wake.sp, the controller's timing typed in and
  kept equal to the RTL's by tests/test_wake.py); the one clocked run at tt is a make target
  (`make wake-clocked`, benches/wakeclk.toml), outside CI.
- **The supply sweep found a state no supply ramp reaches.** Run: psrr at tt with the switches
  in place: its DC sweep of the supply, two points solved from scratch, ended at 1.62 V with
  VREF 0.57 V and the start-up's SU at 0.58 V (the core half started), and the bench refused
  it. A 1 ms supply ramp to 1.62 V at tt (the startup bench's deck at that supply) ends on,
  VREF 0.8645 V, settle 62 us. Cause: with the switches' small devices on VG, VPC, VBP, NB,
  X7, Z, VBB and SU, ngspice's Newton, gmin and source stepping miss the on state there and
  its transient fallback (10 us by default) ends mid-start. Stepping the sweep from the
  corner's supply in 20 mV steps then jumped by tens of mV from point to point at ss_cold
  (each point ran out of ngspice's 50 iterations); with 500 iterations it was right but took
  10 minutes. Fix: the psrr bench moves the supply in a transient (50 us ramp to 1.62 V, held
  400 us, 100 us ramp to 1.98 V, held 400 us; 44 s at tt), which is what a slow supply change
  does: psrr_dc 58.68 dB at tt against 58.68 dB from the stepped DC sweep.
- **The channel's operating point came out half on at ss_cold.** Run: the first full run with
  the switches (`signoff run` on both configurations, 2026-12-25, with the psrr attempt that
  lengthened MN9/MN10, docs/attempts/psrr_min.md): at ss_cold and ss_cold_lv_rclow the ramp,
  loop, pd and conv benches found the channel half on (VREF 0.58..0.63 V) or aborted; the wake
  bench, which starts from EN low, reached the right state but read its EN-high operating
  point 287..304 mV away. A transient from that operating point with EN held high leaves it
  and settles by 50 us (VREF 0.8811 V at ss_cold_lv_rclow): it is no solution, only the end of
  ngspice's 10 us transient fallback after Newton, gmin and source stepping all failed.
  With the psrr attempt withdrawn (MN9/MN10 back at L 4) the trim-DAC bench still fell back at
  most of its 64 points at ss_cold (35 fallbacks in its first 16 minutes, against none before
  the switches). Which switches did it: with all others in place, removing the four pull
  switches on the bias lines (MVGU, MVPCU, MVBPU, MNBD in lakra_core_bias) left no fallback in
  the trim-DAC sweep at ss_cold (true gmin stepping solves each point, as before the switches);
  the reviewer's subsets (docs/review.md) found MVGU alone, or MVPCU with MVBPU or MNBD, enough
  to fail. Fixes: the four are taken out; with X7 pulled to VDD the bias lines settle at their
  own diodes' zero-current levels (off current 4.4 / 4.2 / 6.6 nA at tt / ss_cold / ff_hot, pd
  bench on that netlist). And the configurations give ngspice's fallback 300 us of 1 us steps
  (`optran 1 1 1 1u 300u 0` in [spice] init), so any fallback left ends where a supply step
  ends, not mid-start (pd at ss_cold_lv_rclow with it, before the four were taken out: VREF
  0.8811 V, idd_pd 0.0074 uA). The operating point stays marginal at ss, 0 C (each trim code
  needs true gmin stepping, as before the switches): the drawn leaves' parasitics may tip it
  again, and the fallback is then the guard.
- **The Z fault read under the limit at tt.** Run: pd with tests/faults/core_z_switch.patch
  (MZD left out): 0.57 uA at tt, 11.2 uA at ff_hot, 0.07 uA at ss_cold. With Z at 0.59 V the
  follower MSF runs in weak inversion, not at the 10 uA the plan estimated from 0.81 V. The
  row idd_pd holds every corner, so the fault fails it at ff_hot; no limit was moved.
- **The clocked wake read 2 codes high.** Run: `make wake-clocked` at tt (2026-12-25, netlists
  of 33b6062): wake_code 131, settled_code 129 (row within 1). A copy of its deck with every
  node saved: at both releases VREF (0.8647525 V), VGF, VBP, the comparator's nodes and RAMP
  were equal, RAMP crossed 0.4 V 2.5835 us after each release, yet CMP rose 19.8 ns after that
  crossing in the first conversion and 5.2 ns in the second. Cause: the deck's internal step
  was allowed to reach 200 ns (to make the 200 us wake cheap), and the comparator's fast
  regeneration was then integrated differently in the two conversions. Fix: at most 2 ns
  everywhere (the conversion benches use 10 ns with the clock forcing points every 10 ns).
- **The comparator's noise bench gave no figure at ss_cold.** Run: CI on 91d8abe: cmpnoise at
  ss_cold printed nothing, and the model bench, which runs the same deck, failed there. Cause:
  ngspice's stepping missed the core's on state, and its transient fallback cannot close the
  deck's DC-only feedback (a 1e12 H inductor), so the comparator ended railed. Fix: a
  `.nodeset` of VREF, VBP and the core's VG at their ss_cold values, a first guess only (the
  solution is Newton's): 51.83 / 37.50 / 71.64 uV at tt / ss_cold / ff_hot, no fallback.

## Output stage layout (layout/lakra_out.tcl)

- **C_R's top plates were not on RAMP.** Run: `signoff extract signoff/out.toml lakra_out` on
  the first cut: "cap_mim_m3_1: 4 in the layout, 2 in the schematic", three nets of three top
  plates each, none on RAMP. Cause: the metal4 stubs that carry each tile column's top plate
  down to the strap below C_R began 0.05 um below the end of the generator's own stubs, so they
  never touched them. Fix: each stub starts inside the generator's.
- **The reset inverters' middle node was open.** Run: the same extraction: "unmatched nets of
  the schematic: rstb". Cause: in the reset slice, inverter A's output line (metal2) was drawn
  from the nfet's drain only up to the branch onto inverter B's gates, below the pfet's drain;
  in the trim slices the same line goes on up to the switch's gate and so passes the pfet. Fix:
  the line runs from the nfet's drain to the pfet's drain in every slice.
- **N-well spacing errors in the digital slices (nwell.2a, hvi.5).** Run: `signoff run
  signoff/out.toml --only drc` (KLayout and Magic). Cause: the well drawn over each slice's
  pfets and switches reached 1.305 um about a pfet's centre, but the generator's wells of the
  0.84 um pfets reach 1.515 um, so the two inverters' wells stood 0.69 um apart below and above
  it. Fix: the slice's well covers 1.6 um about the pfet row.
- **Metal1 minimum-area errors (m1.6, met1.6).** Run: the same DRC. Cause: the unused gate
  strip of every small device (the inverters, the switches, MRST's upper strips) is 0.31 x
  0.23 um, 0.071 um2 against 0.083. Fix: the unused strips are grown to 0.285 um high; MRST's
  upper strips are joined, as its lower ones.
- **The slope fell about 4.5 % with the leaf extracted.** Run: `signoff run signoff/out.toml`
  (extracted lakra_out, the other leaves as schematics): slope 0.1476 / 0.1299 / 0.1699 V/us at
  tt / ss_cold / ff_hot against the schematic's 0.1546 / 0.1354 / 0.1793 (CI2). Cause: RAMP
  carries 0.93 pF of extracted capacitance where the schematic's estimate was 0.15 pF; 0.78 pF
  of it is to VSS, about 87 fF a C_R tile: Magic's extraction rules count the top plate's metal4
  over the bottom plate's metal3 (84 aF/um2) on top of the MIM device itself (C_F shows the same
  on VGF to VDD). Not changed: the row (0.125..0.1875) holds at every corner, the least margin
  4 % at ss_cold; the trim absorbs a static slope shift.

## Drain-holding amplifier, drawn (layout/lakra_amp.tcl, signoff/amp.toml)

- **The loop bench gave no figure on the extracted amplifier.** Run: `signoff run
  signoff/amp.toml` (lakra_amp extracted, the other leaves as schematics through spice.include),
  all three corners: "no such device or model name m.xamp.xmd_0.msky130_fd_pr__pfet_01v8" and
  15 more, so every run was void and pm_amp_drawn was not measured, although the deck's own
  figures were printed (pm_deg 61.5 / 61.8 / 59.7 deg at tt / ss_cold / ff_hot, extracted).
  Cause: benches/loopamp.sp reads MD's current from its 16 fingers by name
  (@m.xamp.xmd_N...[id]); the extracted netlist renumbers devices (X0, X1, ...), so those
  probes exist only on the schematic. Fix: benches/loopamp.sp reads the amplifier's supply current through a 0 V source in its VDD
  (i_amp_ua, MD plus the 1 uA tail: 6.14 / 4.36 / 8.71 uA, extracted) in place of the device
  probes; the same configuration then gave SIGNOFF PASS.
- **Minimum-size gate straps take no via.** Found while planning the script, not by a failed
  check: on an L 0.5 finger (XM6, MD, the switches) a via1 pad (metal1 0.40) centred on the
  poly strap comes within 0.08 um of the source and drain strips (metal1 spacing 0.14). Fix:
  the strap's metal1 runs up over the ring and takes its via outside (the L 8 and L 2 devices
  take theirs on the strap's middle, 3.8 and 0.8 um from the strips).

## Comparator, drawn leaf (layout/lakra_cmp.tcl)

- **Metal1 under its minimum area at the short gates.** Run: signoff's drc on the first cut
  (signoff/cmp.toml). 19 m1.6 errors (KLayout) and 57 met1.6 errors (Magic). Cause: for
  L 0.35 and 0.5, the generator's metal1 gate straps are 0.31 x 0.23 um (0.071 um2), under
  the 0.083 um2 minimum, wherever no stub or via enlarges them (each unit's lower strap, and
  both straps of a dummy). Fix: every strap is widened to at least 0.5 um. It stays 0.16 um
  clear of the source and drain strips, which end below it.
- **Two via stacks of one net too close on a diode.** Run: the same drc. met1.2 and met2.2 at
  MNG. Cause: the diode's gate and drain both land on the G track, 0.485 um apart, and their
  0.4 um metal1 and metal2 pads left a 0.085 um gap. Fix: points of one track closer than
  0.55 um get their metal1 and metal2 pads joined.
- **The extracted first cut tripled the delay: offset 3.89 mV at tt, over one LSB.** Run:
  the cmp bench on the extracted leaf at tt (signoff sim, first cut): offset_mv 3.89,
  delay_ns 24.9. The schematic without wire loads gives 1.27 mV and 8.1 ns. Cause, from the
  extracted capacitances: each stage's two outputs ran on neighbouring metal3 tracks (A1-B1
  14.9 fF, A3-B3 16.5 fF, which count twice for a differential signal), and INP ran beside A1
  (8.5 fF, multiplied by the Miller effect). Fix: a quiet line (a common source, VDD or a VSS
  shield) between each stage's two outputs and between a stage's input and its output, on
  the tracks and in the bus channel's row order. Tracks narrowed to 0.3 um, and the resistor
  pads spread out (R1 as D A1 D D B1 D, R2/R3 as D A2 B3 D A3 B2 D). This gave 2.95 mV.
- **E's few fF set most of the remaining delay.** Run: the extracted tt deck rerun with each
  net's parasitic capacitors removed in turn. E's 4.6 fF cost 4.6 ns (about 1 ns per fF),
  G's and F's about 1.5 ns each, and all of A1..B3 together 5.5 ns. Halving A2..B3's wiring
  (S3 in a stack of its own beside S2, so that A3/B3 no longer run the height of S2) moved the
  offset by less than 0.1 mV. Cause: E slews on a few uA, and any wire from F that couples to
  E adds to M9's Miller capacitance, which M9's gain of about 100 multiplies. Fix: all of F's
  connections moved to the far side of the misc stack (M9, MFU and XTL mirrored), E and G
  made short metal2 lines 1.4 um apart, and MED placed next to the mirror. E now carries
  3.3 fF. Result (signoff run on signoff/cmp.toml, extracted leaf): offset 2.73 / 2.83 /
  2.73 mV and delay 17.3 / 17.9 / 17.2 ns at tt / ss_cold / ff_hot, against the schematic's
  1.27 / 1.33 / 1.26 mV and 8.1 / 8.5 / 8.0 ns. Met, with 0.3 mV to spare.

## Output stage layout, second pass (layout/lakra_out.tcl)

- **IZ coupled 46.7 fF to RAMP.** Run: `signoff extract signoff/out.toml lakra_out` on the
  first cut. Cause: IZ's and RAMP's drain tracks were neighbours (metal2, 0.4 um apart) over the
  whole height of every column, and their lines in the bus band too. Fix: a VSS track between
  them in each column and a VSS line between them in the bus band, joined to the left margin's
  VSS line. The array grew 4.9 um wider (one 0.7 um track a column) and the band 0.7 um taller,
  all still under the MIM blocks; the cell stays 164.3 x 97.8 um.
- **The shield left 9.6 fF from IZ to RAMP.** Run: Magic's extraction (capacitance only) of a
  scratch copy of the layout, with IZ's tracks labelled apart from its bus. Cause: the stubs
  that carry the RAMP units' drains to their track crossed the IZ track on metal1, about 70 aF a
  crossing, 13 crossings a column; narrowing the IZ track (0.14 um) and the stubs (0.14 um) left
  6.8 fF. Fix: every drain other than IZ's (RAMP, G0..G5) reaches its track on li under the IZ
  track and the shield, with an mcon under the track's via; IZ's track stays at 0.14 um.
  IZ-RAMP 3.9 fF (the same `signoff extract`).
- **VG carried 319 fF, against about 150 fF of wiring budgeted.** Run: the same extraction, and
  Magic extractions of scratch copies with VG's lines cut apart from its bus and with the input
  and bias units' gate vias left out. Cause: only about 120 fF of it is VG's wiring (the seven
  metal2 gate lines, 57.5 fF of it to C_R's bottom plate, 31.7 fF to VGF, and the bus); about
  200 fF is the 102 units' own gate electrodes (the poly and metal1 gate-contact strip along each
  5 um gate: about 1.2 fF to the well a unit, and 0.43 fF to the gate of the unit above or below,
  which in this placement is mostly an output unit on VGF; a single pair of units extracted
  alone gives the same). Fix (wiring only; the units and their placement are unchanged): VG's
  lines at metal2's minimum width (0.14 um), VG's and VGF's lines moved to the two ends of the
  gate strips (4.1 um apart instead of 2.4), the top buses reordered VDD, VGF, VCAS, VG with VG
  a 1.1 um step from VCAS, so no VG wiring runs beside VGF. VG's wiring 120 -> 104 fF (to VSS
  57.5 -> 49.3, to VGF 31.7 -> 16.9, to VDD 13.8 -> 17.9, to VCAS 1.2 -> 5.7); VG in all
  318.9 -> 306.5 fF. Not reached: the rest lies in the units' gate electrodes, which only a
  different unit (a shorter gate contact) or a placement with fewer input units next to output
  units in a column would reduce.
- Sign-off: `signoff run signoff/out.toml -j 2`: SIGNOFF PASS; slope with the leaf extracted
  0.1477 / 0.1300 / 0.1700 V/us at tt / ss_cold / ff_hot (was 0.1476 / 0.1299 / 0.1699); the
  planted fault (trim group 5's unit on group 4's track) still caught by lvs.

## Output stage layout, third pass (layout/lakra_out.tcl)

- **The trim groups' wiring moved C(RAMP) with the code.** Run: `signoff extract
  signoff/out.toml lakra_out`, capacitances summed by net pair; a ramp at code 31 against code
  32 (tt, the leaf extracted, the signoff ramp deck with the trim pins changed) stepped the slope
  by 1.06 % where the unit count steps it by 0.80 %. Cause: G5's drain tracks ran beside RAMP's
  in every column and G5's bus line beside RAMP's (34.5 fF G5 to RAMP, coupled while group 5 is
  dumped, shorted while it is steered), and the lines of groups 0..2 crossed half the bus band
  from their slices under columns 0..2 to the centre column. The wiring a group carries onto
  RAMP when steered, less its coupling to RAMP, came to 67 fF more at code 31 than at code 32.
  Fix: a VSS track right of RAMP's in each column and a VSS line between G5's and RAMP's in the
  bus band; the trim groups' tracks and lines at minimum width; the slices reordered (groups 0,
  1, 2, 3 under the centre column and its neighbours). G5 to RAMP 34.5 -> 3.5 fF; C(31) - C(32)
  67 -> 10 fF; the step 1.06 -> 0.87 %. Each column with the shield is 0.7 um wider, all
  still under the MIM blocks; the cell is unchanged (164.3 x 97.8 um).
- **RAMP couples 2.1 fF to VGF, and not across the gap between C_R and C_F.** Run: the same
  extraction, and Magic extractions (capacitance only) of scratch copies with C_R or C_F left
  out, with each column's VG and VGF lines labelled apart, and with the output units' gate vias
  left out; a scratch cell of one MIM tile over ten source devices. Cause: C_R's right edge
  already carries the generator's VSS metal4 strip, so the two blocks' top plates do not face
  each other. Of the 2.4 fF, about 0.3 fF was real fringe through unfilled metal3: across C_R's
  two gaps between rows of tiles onto the VG and VGF lines, and from C_F's top plate onto the
  RAMP track of column 5, which lay under the 1.2 um gap between the blocks. The rest, about 2.1
  fF, is how Magic's rules extract a MIM top plate: it couples to the poly and diffusion below
  with no shield counted, neither the bottom plate's metal3 nor a metal2 sheet drawn between
  (scratch cell: 28 aF a source device's gate under a tile, the same with the sheet; the sheet
  itself 0). Every output unit's gate under C_R adds its share. Fix: C_R's rows of tiles
  joined on metal3 across their gaps, and column 5 moved right 0.63 um so that its IZ shield
  lies under the gap and its RAMP track under C_F's bottom plate (C_R's plate may not reach
  further into the gap: metal3 within 1.34 um of C_F's MIM, capm.11). RAMP to VGF 2.42 ->
  2.14 fF, RAMP to VG 1.89 -> 1.26 fF. Not reached: well under 0.5 fF needs the output units
  out from under C_R, which covers 57 % of the cell; a grounded metal4 strip between the blocks
  would change nothing in this extraction.
- Internal node s_o0 labelled (metal1, the source node of the base unit nearest the centre,
  row 17, column 2), so the extracted netlist keeps the schematic's name for it.
- Sign-off: `signoff run signoff/out.toml -j 2`: SIGNOFF PASS (drc, lvs, pex, spec, faults);
  slope with the leaf extracted 0.1473 / 0.1297 / 0.1695 V/us at tt / ss_cold / ff_hot (was
  0.1477 / 0.1300 / 0.1700), from the added shield and fill capacitance on RAMP (932 -> 943 fF)
  and the larger G5 at code 32.

## Comparator, drawn leaf: the delay after extraction (layout/lakra_cmp.tcl)

- **The extracted leaf's delay, 17.3 ns at tt against the schematic's 8.1 ns, is spread over
  every signal net; no single net holds the missing 9 ns.** Run: the extracted tt deck of
  signoff/cmp.toml (signoff run, drawn leaf as first signed off), rerun with one net's
  parasitic capacitors removed at a time. Delay saved: E 3.0 ns (3.3 fF), A1/B1 2.1 ns
  (35 + 34 fF), A2/B2 2.0 ns (18 + 18 fF), A3/B3 1.6 ns (16 + 15 fF), CS1..CSC together
  1.5 ns, G 1.0 ns (4.0 fF), F 0.8 ns (6.4 fF), ENB 0.3 ns, INP/INN 0.2 ns, OUT 0.2 ns; all of
  them 9.2 ns (8.1 ns left, the schematic's). Cause: E costs about 0.9 ns a fF, G 0.25, F 0.13,
  but the preamplifiers' outputs only 0.03 to 0.05 ns a fF; their tracks are long because S1
  and S2 are 57 um stacks (ten W 4 units each) with R1 above S1, and the pairs' outputs cross
  the channel to R2/R3 and the SC pair. Fix, in the misc column (E, G, F): E's and G's tracks
  0.5 um outside the small units' rings instead of outside F's load (the column's widest unit),
  the SC pair without dummies (two units, each with one neighbour and the ring; MCE now 2 um of
  well spacing from MED, M9 and MNE), G 2 um from E, ENB moved to the left beside B3, A3 and F
  sharing the nearest left track (spans that never meet). E 3.3 to 2.3 fF, G 4.0 to 3.5 fF,
  F 6.4 to 5.0 fF. Result (signoff run on signoff/cmp.toml, extracted leaf): offset 2.58 /
  2.68 / 2.56 mV and delay 16.3 / 17.0 / 16.2 ns at tt / ss_cold / ff_hot (before 2.73 / 2.83
  / 2.73 mV, 17.3 / 17.9 / 17.2 ns). Open: the ~12 ns aimed at needs about 100 fF off the
  six preamplifier outputs (today about 135 fF), which a change of floorplan (S2 folded into
  two short stacks on shared tracks, R1 beside S1 rather than above it) would have to bring.

## Trim DAC bench under signoff's ngspice mode

- **The trim DAC bench took nine CPU minutes a corner.** Run: CI3's trimdac at tt (560 s);
  a copy of its deck run by hand with and without each line of signoff's ngspice start-up file.
  Cause: under `ngbehavior=hsa` (the compatibility mode that signoff starts ngspice in), every
  point of a DC sweep starts afresh: a sweep of an unrelated source (VIN, three points) took
  gmin stepping at each point, and the whole channel's operating point needs gmin stepping from
  scratch (about 7 s a point). Without that line the same 505-point sweep took 26 s with one
  gmin stepping. Not a fault of the sweep's steps: smoothing the bits' changes (eighths of a
  code) did not help. Fix: the bench steps the code in one transient, 8 us a code (Gear
  integration, each code's current the mean over 2.5 us near the end of its hold): 74 s a
  corner, every code's current within 1.2e-5 of one DC operating point a code (tt, schematic,
  run by hand without the compatibility line). Holds of 4 us left 2.8e-5 after the steps of
  bits 4 and 5 (VGF settles through R_F C_F, 7 us).
- **The amplifier's loop bench and the headroom bench probed devices and nets by name.** Run:
  `signoff sim signoff/lakra.toml headroom --corner tt` with the output stage drawn: "RHS
  v(xdut.xout.s_o0) invalid". Cause: the extracted netlist names a net only where the layout
  labels it, and renumbers devices. Fix: loopamp reads the amplifier's supply current through a
  0 V source (above); s_o0, one base unit's source node, is labelled in the output stage's
  layout.

## Output stage: trim steered at the cascodes' sources

The trim groups now end on RAMP like base units; each group's source nodes are joined on S_b
and a dump switch MB_b (nfet_01v8 0.42 / 1, gate TB_b) pulls S_b to VSS when T_b is low. The
switch pairs MA/MB (pfet_01v8_lvt) and the second inverter of each bit are gone.

- **A trim unit's source strip crossing RAMP's track coupled 0.12 fF to RAMP a unit.** Run:
  `signoff extract signoff/out.toml lakra_out`, capacitances summed by net pair, and Magic
  extractions (capacitance only) of scratch copies with each unit's strip cut short of its
  group's track and labelled apart. Cause: the strip (metal1) passed under RAMP's track
  (metal2, 0.3 um): 72 aF a crossing in Magic's rules (area and both fringes), on top of about
  0.03 fF of the unit's own (the cascode's source-drain fringe, the strip beside the drain
  pad). S5 to RAMP came to 4.0 fF. Fix: below.
- **On li under the track the crossing got worse: 0.156 fF a unit.** Run: the same scratch
  extractions. Cause: the li strip ran parallel to the drains' li, its own row's (0.7 um above)
  and the row below's, which Magic couples over its 8 um side halo (about 30 aF a um); a metal1
  VSS plate over the crossing took only 8 aF off. Fix: the strip stays metal1 to 0.75 um short
  of RAMP's track and goes to li there; a metal1 plate on the VSS shield lies over it under
  RAMP's track; VSS li lines run above and below it from past the cascode's pad to the shield.
  0.031..0.056 fF a unit, crossing included.
- **Units with a base unit beside them kept up to 0.056 fF.** Cause: the base units' cascodes
  had metal1 on their drain pads (RAMP), 0.66 um from the strip. Fix: base units use the same
  cascode as trim units, without drain-pad metal1 (their drain leaves on li anyway).
  0.031..0.045 fF a unit.
- **S4 coupled 3.6 fF to VG, S5 1.7 fF (the old G4 and G5 the same).** Run: the same, with each
  column's tracks cut from the bus band and labelled apart. Cause: a column's last trim-group
  track faced the next column's VG line (metal2, 2.25 um away, nothing between on metal2). Fix:
  a VSS track after each column's last trim-group track, down to the VSS line. S4 to VG 0.010 fF.
- **The trim groups' tracks crossing RAMP's bus line added 0.03 fF each (S4 0.26 fF, S5 0.27 fF
  in their tracks, line and switch).** Cause: metal2 over metal1, as in the array. Fix: RAMP's
  line passes under each column's group tracks on li with a metal1 plate of the VSSR line
  between (0.9 um margins), and the shield right of RAMP's track is 1 um wide, taking two track
  places, so the groups' tracks lie 1.4 um further from RAMP. Group parts (tracks, line, stub,
  switch) 0.005, 0.006, 0.008, 0.010, 0.066, 0.073 fF for S0..S5.
- **LVS: 92 pfet_01v8_lvt more in the layout.** Cause: the dummy units took the cascode without
  drain-pad metal1 too, so their drains, which the dummies tie to VDD on metal1, floated. Fix:
  that cascode only for base and trim units.
- **DRC: 189 m1.4 and 63 m1.5 (mcon enclosure).** Cause: the upper VSS li line's mcon reached
  0.005 um past the plate's edge, and the lower one's metal1 piece had 0.06 um on two adjacent
  sides at the grid's rounding. Fix: the mcon 0.035 um lower, the piece 0.015 um wider.
- **The wider columns put a trim pin onto C_R's bottom-plate via (T5, metal2) and R_F's VG end
  onto C_F's bottom-plate via and MPD's VDD line.** Cause: fixed x positions of the MIM
  blocks' vias against positions that follow the columns. Fix: a pin that would lie within
  0.5 um of such a via moves left of it; R_F moves right until neither end lies within 0.6 um
  of either (the script computes both positions from the MIM blocks and MPD, and checks MPD's).
- **The trimdac bench's first form read the steps 0.8019 % at tt (limit 0.8), C(RAMP) span
  26.7 fF.** Run: `signoff sim signoff/lakra.toml trimdac --corner tt` on this layout, the
  bench then reading I(RAMP) in a DC staircase (RAMP held at 0.4 V, each code held 12 us);
  operating points of the whole channel at codes 0, 1 and 2; a transient stepping T5. Cause: a
  code change swings S_b by 1.5 V, which kicks VGF through the source devices' drain-gate
  capacitance and the S_b-VGF wiring (group 5: +0.58 mV) and VCAS through the cascodes' gates
  (+22 mV); I(RAMP) settles with R_F C_F and was still about 0.1 % short 12 us after group 5's
  step. The operating points give each bit 20.32 nA a unit, equal to the base units'
  20.33 nA. Fix: the bench reads each code's current in the same transient as its slope, from
  the code's own operating point, with no code step (the trimdac bench section below).
- Sign-off: `signoff run signoff/out.toml`: SIGNOFF PASS (drc, lvs, pex, spec, faults); slope
  with the leaf extracted 0.1472 / 0.1295 / 0.1697 V/us at tt / ss_cold / ff_hot (was 0.1473 /
  0.1297 / 0.1695); RAMP 958 fF in all on the extraction (was 943). The planted faults:
  layout_out_trim_group (a group-5 unit's strip on S4's track) fails LVS.
- **The planted fault out_cascode_bias no longer gave a model figure.** Run: CI9 (`bash .ci/run`
  on a clean clone of a0cbbf7): "no item of spec:inl_model went from pass to fail", the model
  bench giving no value at two corners (a RAMP crossing never reached). Cause: the fault drew
  MNB2's gate to VDD, which pulls VCAS to VSS; with every trim cascode's drain now on RAMP, a
  dumped group's cascodes (source S_b at VSS, gate at VSS) turn on once RAMP passes their
  threshold and drain the ramp, which stops near 0.6 V instead of bending. Fix: the fault is now
  a slip that bends the ramp without stopping it: the base units' cascodes drawn with their
  gates on their own drains (RAMP), in the generator, the netlist and the layout alike. The
  model bench with it applied (`signoff sim signoff/lakra.toml model --corner C` in a patched
  copy, the drawn leaves extracted): INL 0.64 / 0.77 / 0.46 LSB at tt / ss_cold / ff_hot (row
  at most 0.5). The same slip on the trim units' cascodes too gave 0.86 / 1.03 LSB at tt /
  ss_cold, but at ff_hot the bench stopped on a singular-matrix warning in an operating point
  that gmin stepping then resolved (the bench treats any such line as fatal).

## The trim's range and steps read on slopes (benches/trimdac.py)

- **The trim's rows passed on the mirror ratio while the slope missed.** Run: the ramp deck at
  every code (RS, docs/review.md) and the trimdac bench read on slopes (commit 2992df1). Cause:
  the bench held RAMP at 0.4 V and read I(RAMP), where the capacitance on RAMP never enters;
  the rows define the trim on the slope. Fix: the bench reads the slope at the codes it measures
  and the current in the same transient (RAMP held at 0 V by a bench switch until the ramp
  starts); the mirror ratio stays as own rows. The output stage then missed (24.91 % and
  0.909 % at tt): docs/attempts/trim_slope.md.
- **The superposition over single bits did not hold.** Run: trimscan (all 64 codes) at tt. On
  the old output stage the superposed slopes were up to 0.10 % low: the groups' nodes, which
  joined RAMP, coupled to each other, so two groups moving together loaded RAMP less than
  apart. On the new one, 0.005 % at code 63 and 0.0018 points on the largest step (0.7995 %
  superposed, 0.7977 % measured): the groups' source nodes follow RAMP by 1/(g_m r_o) of their
  cascodes and neighbouring groups' tracks couple. Fix: a term for each pair of neighbouring
  bits (five more codes measured); code 63 checked in every run (row trim_superposition).
  Full scans at three corners: within 0.0006 % of every slope, 0.0005 points of every step.
- **echo gives six digits.** A step of the trim is 0.8 % of the slope and the rows' margin 0.003
  points, so each slope and current must be read to about 1e-6; ngspice's echo prints six
  significant digits. Fix: the bench forms the time between the crossings in ngspice and reads
  it, and the current, with print (ten digits).

