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
 +-----------------------+  VHOLD  +-------------+  VG (PMOS mirror gates)
 | lakra_core            |-------->| lakra_amp   |---------------------------+
 |  lakra_core_array     |         | lvt pair,   |                           |
 |   (drawn): 3x3 PNP    |   IZ    | 2nd stage   |<--+                       v
 |   Q1:Q2 = 1:8, R1,R3, |--+----->| into diode  |   |   +---------------------------------+
 |   R_X, R_C; row M4,   |  |      | MD on VDD   |   +---| lakra_out                       |
 |   M7/M8 x8, M8C, M4R  |  |      | (+) IZ      |   IZ  |  PMOS cascode mirror, input at IZ|
 |  lakra_core_tia: TIA  |  |      | (-) VHOLD   |       |  trim DAC: base 94 + 6 binary    |
 |   gain, second loop   |  |      +-------------+       |  units, T[5:0] steer to RAMP/dump|
 |  lakra_core_bias:     |  +--------------------------->|  C_R cap_mim_m3_1, RST switch    |
 |   PMOS sources, start |     VBP (bias to amp, cmp)    +----------------+----------------+
 +-----------------------+                                        RAMP    |
   VIN --(1 kohm)--> +--------------+                                     |
                     | lakra_cmp    |<------------------------------------+
                     | LVT PMOS pair|--- CMP ---> lakra_ctrl (SystemVerilog, d_cosim/Verilator, 50 MHz)
                     +--------------+            RST <--- ramp_rst; code[7:0], valid out
```

## Results

Every figure below is from the **schematic** (no layout is drawn yet), from runs of
`signoff sim signoff/lakra.toml BENCH --corner C` on 2026-12-24 with the netlists of commit
2d82c0e (spice/ unchanged since); conv and ripple with the benches of commit 1bf9322. Corners
(locked): tt 1.8 V 27 C; ss_cold ss, 1.62 V, 0 C, res and cap high; ff_hot ff, 1.98 V, 85 C,
res and cap low. `signoff run signoff/lakra.toml` makes every judged figure again and judges
it (the coretemp and headroom benches, which no row judges, come from `signoff sim` only);
its verdict, not this table, is the sign-off.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| code_mid_tt: 0.4 V after trim | 124..132 | 128 | | | conv | met |
| code_mid_corners | 120..136 | 128 | 128 | 128 | conv | met |
| span_tt: code(0.6 V) - code(0.2 V) | 126..130 | 128 | | | conv | met |
| span_corners | 124..132 | 128 | 128 | 128 | conv | met |
| code_zero (own): 0 V | at most 8 | 0 | 0 | 0 | conv | met |
| code_top (own): 0.78 V | 241.6..257.6 | 250 | 249 | 249 | conv | met |
| slope_untrimmed, code 32 (V/us) | 0.125..0.1875 | 0.14975 | 0.13117 | 0.17776 | ramp | met |
| slope_sigma, 30 mismatch samples | sigma/mean at most 3 % | 1.76 % | | | ramp | met |
| slope_trimmed_drift, 0..85 C x 1.62..1.98 V | at most 2 % | 0.21 % | 0.25 % | 0.24 % | trim | met |
| trim_range | at least 25 % | 25.099 % | 25.097 % | 25.100 % | trimdac | met |
| trim_step (largest) | at most 0.8 % | 0.797 % | 0.797 % | 0.797 % | trimdac | met |
| trim_step_positive (smallest) | at least 0 | 0.795 % | 0.795 % | 0.796 % | trimdac | met |
| ripple_mid, 20 mV at 1 MHz on VDD | at most 1 LSB | 1.66 | 2.55 | 1.51 | ripple | **unmet** (signoff/pending) |
| ripple_at_trim (own): slope at the trimmed code | within 3 % | -0.36 % | -0.07 % | +0.23 % | ripple | met |
| supply_current | at most 140 uA | 57.7 uA | | | idd | met |
| psrr_dc (own): VREF over 1.62..1.98 V | at least 51 dB | 78.9 dB | 75.8 dB | 100.8 dB | psrr | met |
| psrr_10k | at least 40 dB | 62.7 dB | 57.2 dB | 63.5 dB | psrr | met |
| psrr_1m (stretch) | at least 25 dB | 36.9 dB | 34.3 dB | 26.6 dB | psrr | met |
| pm_core: the core's TIA loop | at least 45 deg | 68.8 | 68.3 | 69.5 | loopcore | met |
| pm_amp: the amplifier's loop | at least 45 deg | 49.4 | 50.9 | 50.4 | loopamp | met |
| startup_vref | within 1 % | 6e-5 % | 5e-5 % | 1e-5 % | startup | met |
| startup_time | at most 100 us | 19.8 us | 15.7 us | 21.1 us | startup | met |
| cmp_offset (reported) | - | 1.45 mV | 1.51 mV | 1.43 mV | cmp | - |
| cmp_offset_sigma, 30 samples (reported) | - | 3.51 mV | | | cmp | - |
| cmp_noise, .noise estimate (reported) | - | 52.9 uV | 38.3 uV | 72.4 uV | cmpnoise | - |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | logic | met |
| flow_setup, flow_hold (slow and fast corners, 5 % derate) | at least 0 | 13.57 ns, 0.087 ns | | | flow | met |
| flow_violations | 0 | 0 | | | flow | met |
| model_agreement, inl | at most 1, 0.5 LSB | not built | | | model | pending |

Conversions of the whole channel, controller in the loop (lakra_ctrl in Verilator through
ngspice's d_cosim, 50 MHz), after the 27 C, 1.8 V trim, at the corner's temperature and
supply (conv bench, runs named above; schematic):

| VIN | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.2 V | 64 | 64 | 64 |
| 0.4 V | 128 | 128 | 128 |
| 0.6 V | 192 | 192 | 192 |
| 0 V | 0 | 0 | 0 |
| 0.78 V | 250 | 249 | 249 |
| trim code found at 27 C, 1.8 V | 37 | 56 | 17 |

The core (I(M4), the ramp's reference current) over 0..85 C at the three corners, from the
coretemp bench (schematic):

![I(M4) against temperature](docs/plots/core_temp.png)

Operating point with RAMP held at 0.85 V, the top of the range (headroom bench, schematic,
same date and netlists):

| node | tt | ss_cold | ff_hot |
|---|---|---|---|
| VREF (V) | 0.859 | 0.875 | 0.849 |
| VHOLD = IZ (V) | 0.444 | 0.421 | 0.487 |
| VG, the mirror's gate line (V) | 0.859 | 0.632 | 1.137 |
| VG's distance from the nearer rail (V) | 0.859 | 0.632 | 0.843 |
| output unit V_SD, source / cascode (V) | 0.297 / 0.653 | 0.278 / 0.492 | 0.331 / 0.799 |
| I(RAMP) at 0.85 V against 0.4 V | -0.016 % | -0.018 % | -0.014 % |

Open items, each still run and printed: **signoff/pending** (ripple_mid unmet; the model,
the core's layout and extraction, two planted faults and the datasheet not built yet).
Design failures met on the way, with cause and fix: docs/notes.md. The design review's
findings and the runs that show them handled: docs/review.md.

## Two commands

On a fresh machine of this project's kind (ngspice with vlnggen, Verilator, Icarus, OpenROAD
and its flow scripts at FLOW_HOME, the `signoff` command on PATH, the SKY130 kit under
PDK_ROOT), from the project's root:

    make conv-tt     # the main job: builds the controller's d_cosim library and the venv, then
                     # trims and converts 0.2, 0.4, 0.6, 0 and 0.78 V with the whole channel at tt
    make test        # the tests: pytest of the measurement code, and the generated netlist
                     # checked against its generator

`bash .ci/run` does what CI does: installs, builds, runs `make test`, runs `signoff run` on
every configuration in signoff/ and prints signoff/pending.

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
  and the runs that show them handled), attempts/ (rows missed after three attempts), plots/
  (core_temp.png and plot_coretemp.py, its generator, which reads the coretemp runs).
- flow/: the controller through the stock OpenROAD flow, timed at slow and fast corners.
