# CI's CPU time: attempts

Aim (the plan, "The macro", CI budget; the developers' guide): CI at most 30 minutes wall on
8 cores and 160 CPU minutes (user plus sys) on a clean clone, 200 the limit. Status: wall
**unmet** (37.1 minutes, CI14; 29 in CI12), CPU **unmet** and over the limit (255.2 minutes,
CI14; 227.7 in CI13, 199.0 in CI12, 186.7 in CI6), listed in signoff/pending as ci:cpu_minutes. Nothing below eases a row, a corner, a sample count or a
check.

## Cause

Drawing the output stage, the amplifier and the comparator put their extracted netlists
(capacitance only) into every bench of signoff/lakra.toml and signoff/crossings.toml. The
channel's transients then cost more, the conversions with the controller most: the main job
alone (conv at tt, trim search and five conversions) takes 7.6 CPU minutes. A conversion
advances the clock's edges every 10 ns, so its cost is set by the matrix's size at each
forced step; the extracted output stage (582 devices and about 1,300 capacitors) is most
of it.

## Attempts

Each a `bash .ci/run` on a clean clone with an empty HOME, 2026-12-25, unless named.

1. **The trim DAC bench as one transient** (benches/trimdac.sp; docs/notes.md, "Trim DAC bench
   under signoff's ngspice mode"). Before: nine CPU minutes a corner (CI3, one DC sweep point
   a code, each in gmin stepping). After: about 1.5 to 2 a corner, the currents within 1.2e-5
   of DC operating points. CI4 (9ec9538, the three leaves drawn): 216 CPU minutes for the
   configurations, which ran one after another in 43 minutes.
2. **KLU, 20 ns slope steps, a shorter ramp deck; the configurations side by side** (4f0e926,
   872c411): ngspice's KLU solver in every configuration (SPARSE kept in the noise deck: KLU
   breaks .noise), 13 to 35 % less CPU a deck (by hand, the same deck both ways: ramp 21 / 32 s,
   loopamp 61 / 75 s, trimdac 123 / 159 s, conv 456 / 522 s), the figures equal to the printed
   digit; slopes read with steps of up to 20 ns (trim, conv's trim search, ramp deck; the
   comparator's timing keeps 10 ns); the ramp deck ends at 6.5 us; the crossings convert 0.2,
   0.4 and 0.6 V only (their rows judge code_mid and span only); lakra.toml on every core with
   the other configurations and the main job beside it at a lower priority. CI5 (4f0e926):
   192.8 CPU minutes, 28 minutes wall. CI6 (872c411): 186.7 CPU minutes, 27 minutes wall.
3. **What is left and not tried here.** The conversions: one transient for all five inputs
   (one operating point instead of five), a shorter start before each (0.5 us now), a clock
   whose edges the analog matrix does not see (a first look found PULSE, d_osc and d_source
   alike: docs/review.md, W1); the main job's conversion at tt is run twice in CI (once as the
   README's command, once in lakra.toml). Each is a change to the benches' method, to be
   weighed with the macro's extracted conversions, which add more.

Best figure: 186.7 CPU minutes (CI6).

## Measured since (no attempt)

The trim's rows moved to slopes (the trimdac bench: thirteen transients a corner, each from its
own operating point, where the earlier bench ran one transient of 512 us): at tt by hand 233 CPU
seconds against 108 s for the earlier bench, each measured with the ramp bench beside it as a
gauge of the machine's speed (38 s and 31 s). Whole CI runs on clean clones, each `bash .ci/run`
with an empty HOME: CI9 (a0cbbf7) 147.8 CPU minutes, 20 minutes wall, with one planted fault's
runs ending early (docs/notes.md); CI10 (0920a03) 215.7 and 31.5 minutes; CI11 (090b2ed, documents
only since CI10) 202.8 and 29.6 minutes; CI12 (fe2bd3e, the same figures) 199.0 and 29 minutes; CI13 (702200f, documents and comments
only since CI12; the same figures) 227.7 and 32.7 minutes; CI14 (783e206, a docstring and
documents since CI13; the same figures) 255.2 and 37.1 minutes. crossings.toml, whose work did
not change between them, took 34.4, 49.1, 41.6, 40.6, 46.6 and 58.5 CPU minutes: the machine's load moves
the total by about a quarter, and with the work as it stands the total crosses the 200 limit.

