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
