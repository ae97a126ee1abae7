# Lakra

Lakra is an 8-bit single-slope ADC channel on SKY130 for a sensor-hub chip. Its ramp current
is the drain current of an nfet_01v8 held at its zero-temperature-coefficient (ZTC) gate
voltage by a bandgap core whose two nodes are kept equal by a transimpedance amplifier built
on a pair matched to that output transistor, so that threshold shifts cancel. The gain holds
within 2% from 0 to 85 C after one gain trim at 27 C (a 6-bit mirror ratio on static pins),
with strong supply rejection. Full scale 0.8 V, 50 MHz count clock, 5.12 us a conversion,
supply 1.62 to 1.98 V.

```
        VDD (1.62..1.98 V)
         |
 +-------+-------------+  VHOLD   +------------+  VG (PMOS mirror gates)
 | lakra_core          |--------->| lakra_amp  |---------------------------+
 | Q1:Q2 = 1:8, R1, R2 |          | two-stage  |                           |
 | TIA: M7/M8 + gain   |   IZ     | Miller     |<--+                       v
 | PMOS sources        |--+------>| (+) IZ     |   |   +---------------------------------+
 | start-up            |  |       | (-) VHOLD  |   +---| lakra_out                       |
 | M4: gate VREF,      |  |       +------------+   IZ  |  PMOS cascode mirror, input at IZ|
 |     drain IZ        |  +--------------------------->|  trim DAC: base 94 + 6 binary    |
 +---------------------+    VBP (bias to amp, cmp)     |  units, T[5:0] steer to RAMP/dump|
                                                       |  C_R cap_mim_m3_1, RST switch    |
                                                       +----------------+----------------+
   VIN --(1 kohm)--> +--------------+                            RAMP    |
                     | lakra_cmp    |<---------------------------------------+
                     | LVT PMOS pair|--- CMP ---> lakra_ctrl (SystemVerilog, d_cosim/Verilator, 50 MHz)
                     +--------------+            RST <--- ramp_rst; code[7:0], valid out
```

RESULTS_TABLE

## Two commands

On a fresh machine of this project's kind (ngspice, Verilator, Icarus and the `signoff`
command on PATH, the SKY130 kit under PDK_ROOT):

    bash .ci/run                   # installs, builds, runs the tests, signs off, prints the open items
    make conv-tt                   # the main job: a whole-channel conversion at typical

and the tests alone: `make test`.

## Sign-off

The project needs the `signoff` command (this machine's sign-off tool): `signoff run
signoff/lakra.toml` runs every bench at the three corners and holds each figure to the
specification's locked limits (signoff/lakra.limits.toml). Its last line is the verdict, and
only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failure is listed in
signoff/pending, which CI prints.

## Layout of the project

- spice/: one block a file (lakra_core, lakra_amp, lakra_out, lakra_cmp) and the channel
  lakra.spice. lakra_out.spice is typed out by spice/gen_lakra_out.py (the hand-written
  source); the others are hand-written.
- rtl/: the controller lakra_ctrl.sv, its d_cosim wrapper lakra_cosim.sv, and its benches.
- benches/: ngspice decks and the command benches (trim, conv, ripple: Python driving one
  ngspice session; logic: Verilator and Icarus).
- signoff/: lakra.toml, the locked lakra.limits.toml, pending.
- tests/: pytest of the measurement code; cases/ (project-written inputs), faults/ (planted
  faults).
- docs/: notes.md (design failures, cause and fix), review.md (the design review's findings
  and the runs that show them handled), attempts/.
