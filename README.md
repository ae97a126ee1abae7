# Lakra

Lakra is an 8-bit single-slope ADC channel on SKY130 for a sensor-hub chip. Its ramp current
is the drain current of an nfet_01v8 held at its zero-temperature-coefficient (ZTC) gate
voltage by a bandgap core whose two nodes are kept equal by a transimpedance amplifier built
on a pair matched to that output transistor, so that threshold shifts cancel. The gain holds
within 2% from 0 to 85 C after one gain trim at 27 C (a 6-bit mirror ratio on static pins),
with strong supply rejection. Full scale 0.8 V, 50 MHz count clock, 5.12 us a conversion,
supply 1.62 to 1.98 V. EN low (the controller's en, from its enable input) powers the channel
down to a few nA; it wakes to a settled first conversion 200 us after enable rises.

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
                                                 EN  <--- en (every leaf); enable in, ready out
```

## Results

Runs of 2026-12-25, with the reference core's matched array (lakra_core_array) **extracted**
from its drawn layout and every other leaf from its **schematic** (signoff's tables call such
a mixed run "schematic"; its logs name the extracted leaf):
- **CI3**: `bash .ci/run` on a clean clone of commit a49f15e with an empty HOME: `make test`,
  `make conv-tt`, then `signoff run` on signoff/core.toml, signoff/crossings.toml and
  signoff/lakra.toml at the locked corners (tt 1.8 V 27 C; ss_cold ss, 1.62 V, 0 C, res and cap
  high; ff_hot ff, 1.98 V, 85 C, res and cap low) and the crossings (ss_cold_hv, ff_hot_lv,
  ss_cold_lv_rclow, ff_hot_lv_rchigh). Verdicts and time: below the tables.
- **CI2**: the same on commit 91d8abe (the netlists of CI3; only the comparator's noise deck
  differs): the source of the figures in these tables, which CI3 made again (its logs).
- **S200** `make sigma200`: 200 mismatch samples at tt (schematic, the netlists before
  power-down, commit aaa5610).

The verdict of `signoff run`, not this table, is the sign-off.

Pins, operation, every figure with its source and the main curves: **docs/datasheet.md**.

| row | limit | tt | ss_cold | ff_hot | bench | run | status |
|---|---|---|---|---|---|---|---|
| code_mid_tt: 0.4 V after trim | 124..132 | 128 | | | conv | CI2 | met |
| code_mid_corners | 120..136 | 128 | 127 | 128 | conv | CI2 | met |
| span_tt: code(0.6 V) - code(0.2 V) | 126..130 | 128 | | | conv | CI2 | met |
| span_corners | 124..132 | 128 | 127 | 128 | conv | CI2 | met |
| code_zero (own): 0 V | at most 8 | 0 | 0 | 0 | conv | CI2 | met |
| code_top (own): 0.78 V | 241.6..257.6 | 250 | 248 | 249 | conv | CI2 | met |
| slope_untrimmed, code 32 (V/us) | 0.125..0.1875 | 0.1546 | 0.1354 | 0.1793 | ramp | CI2 | met |
| slope_sigma, 30 mismatch samples | sigma/mean at most 3 % | 1.27 % | | | ramp | CI2 | met |
| slope sigma, 200 samples (budget; before power-down) | at most 2 % | 1.49 % | | | ramp | S200 | met |
| slope_trimmed_drift, 0..85 C x 1.62..1.98 V | at most 2 % | 0.64 % | 0.68 % | 0.67 % | trim | CI2 | met |
| trim_range | at least 25 % | 25.098 % | 25.097 % | 25.100 % | trimdac | CI2 | met |
| trim_step (largest) | at most 0.8 % | 0.797 % | 0.797 % | 0.797 % | trimdac | CI2 | met |
| trim_step_positive (smallest) | at least 0 | 0.796 % | 0.796 % | 0.796 % | trimdac | CI2 | met |
| ripple_mid, 20 mV at 1 MHz on VDD | at most 1 LSB | 0.086 | 0.119 | 0.068 | ripple | CI2 | met |
| ripple_at_trim (own): slope at the trimmed code | within 3 % | -0.25 % | +0.43 % | +0.22 % | ripple | CI2 | met |
| supply_current | at most 140 uA | 69.0 uA | | | idd | CI2 | met |
| psrr_dc (own): VREF over 1.62..1.98 V, a slow supply transient | at least 51 dB | 58.4 dB | 57.0 dB | 56.6 dB | psrr | CI2 | met |
| psrr_min (own): lowest rejection, 10 Hz..1 MHz | at least 40 dB | 37.8 dB (63 kHz) | 36.7 dB (56 kHz) | 38.0 dB (71 kHz) | psrr | CI2 | **unmet** (pending) |
| psrr_10k | at least 40 dB | 50.8 dB | 47.8 dB | 52.2 dB | psrr | CI2 | met |
| psrr_1m (stretch) | at least 25 dB | 55.5 dB | 43.1 dB | 55.2 dB | psrr | CI2 | met |
| psrr_10k_core (own): VREF of the drawn array with the core's leaves | at least 40 dB | 50.8 dB | 47.8 dB | 52.2 dB | corepsrr | CI2 | met |
| pm_core: the core's TIA loop | at least 45 deg | 61.5 | 63.4 | 60.4 | loopcore | CI2 | met |
| pm_core2 (own): the core's second loop | at least 45 deg | 54.7 | 56.5 | 54.6 | loopcore2 | CI2 | met |
| pm_amp: the amplifier's loop | at least 45 deg | 63.4 | 64.1 | 61.0 | loopamp | CI2 | met |
| startup_vref | within 1 % | 5e-5 % | 5e-5 % | 5e-5 % | startup | CI2 | met |
| startup_time | at most 100 us | 45.7 us | 79.7 us | 38.3 us | startup | CI2 | met |
| idd_pd (own): VDD current, EN low | at most 1 uA (target 0.1 at tt) | 0.0044 uA | 0.0042 uA | 0.0066 uA | pd | CI2 | met |
| wake_time (own): EN's rise to ready | at most 200 us | 200 us | 200 us | 200 us | wake | CI2 | met |
| wake_slope (own): first ramp after the wake against a settled one | within 0.4 % | 0.000 % | 0.000 % | 0.000 % | wake | CI2 | met |
| wake_vref_shift (own): VREF after the wake against the EN-high operating point | within 0.3 mV | -0.0005 mV | -0.0005 mV | -0.0001 mV | wake | CI2 | met |
| cmp_offset (reported) | - | 1.47 mV | 1.53 mV | 1.46 mV | cmp | CI2 | - |
| cmp_offset_sigma, 30 samples (reported) | - | 2.90 mV | | | cmp | CI2 | - |
| cmp_noise, .noise estimate (reported) | - | 51.8 uV | 37.5 uV | 71.6 uV | cmpnoise | CI3 | - |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | logic | CI2 | met |
| flow_setup, flow_hold (slow and fast corners, 5 % derate) | at least 0 | 13.48 ns, 0.086 ns | | | flow | CI2 | met |
| flow_violations | 0 | 0 | | | flow | CI2 | met |
| core array DRC, LVS | clean, match | clean, match | | | signoff | CI2 | met |
| model_agreement: the model's code of 0.4 V at code 32 against the transistors' | at most 1 LSB | 0 | 1 | 1 | model | CI3 | met |
| trip time, model minus transistors (reported) | - | -0.15 LSB | -0.13 LSB | -0.25 LSB | model | CI3 | - |
| inl (stretch), over 256 codes at the trim code, from the model | at most 0.5 LSB | 0.061 | 0.053 | 0.140 | model | CI3 | met |
| inl_model (own): the same, held as a bar | at most 0.5 LSB | 0.061 | 0.053 | 0.140 | model | CI3 | met |
| noise of one conversion, an estimate (reported) | - | 0.042 LSB | 0.038 LSB | 0.048 LSB | model | CI3 | - |

At the crossings (CI2; the project's rows of signoff/crossings.toml):

| row | limit | ss_cold_hv | ff_hot_lv | ss_cold_lv_rclow | ff_hot_lv_rchigh | bench |
|---|---|---|---|---|---|---|
| slope_reach: code-32 slope (V/us) | 0.1254..0.2094 | 0.1524 | 0.1583 | 0.1718 | 0.1411 | ramp |
| code_mid_crossings: 0.4 V after trim | 120..136 | 127 | 128 | 127 | 128 | conv |
| span_crossings | 124..132 | 127 | 127 | 127 | 128 | conv |
| trim code found at 27 C, 1.8 V | - | 36 | 31 | 21 | 46 | conv |
| pm_amp_crossings (deg) | at least 45 | 62.8 | 63.6 | 60.5 | 65.1 | loopamp |
| pm_core_crossings (deg) | at least 45 | 61.4 | 63.0 | 59.9 | 64.8 | loopcore |
| pm_core2_crossings (deg) | at least 45 | 57.2 | 53.9 | 59.3 | 53.6 | loopcore2 |
| startup_vref_crossings | within 1 % | 2e-5 % | 6e-5 % | 5e-5 % | 1e-5 % | startup |
| startup_time_crossings | at most 100 us | 37.5 us | 61.6 us | 74.5 us | 59.4 us | startup |
| psrr_min_crossings: lowest rejection, 10 Hz..1 MHz | at least 40 dB | 38.5 dB | 35.4 dB | 34.7 dB | 36.5 dB | psrr (**unmet**, pending) |
| idd_pd_crossings: VDD current, EN low | at most 1 uA | 0.0043 uA | 0.0065 uA | 0.0040 uA | 0.0067 uA | pd |
| wake_slope_crossings | within 0.4 % | 0.000 % | 0.000 % | 0.000 % | 0.000 % | wake |
| wake_vref_shift_crossings | within 0.3 mV | -0.0003 mV | 0.0000 mV | 0.0003 mV | 0.0004 mV | wake |

The comparator's own bench at the crossings (`signoff sim signoff/crossings.toml cmp
--schematic`, schematic, commit aaa5610, before power-down; no row judges it there): offset 1.39 / 1.50 / 1.42 /
1.55 mV, delay 8.9 / 9.6 / 9.1 / 9.9 ns, delay change from 0.2 to 0.6 V of common mode
-0.05 / -0.09 / -0.04 / -0.08 ns.

Conversions of the whole channel, controller in the loop (lakra_ctrl in Verilator through
ngspice's d_cosim, 50 MHz), after the 27 C, 1.8 V trim, at the corner's temperature and
supply (conv bench, CI2):

| VIN | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.2 V | 64 | 64 | 64 |
| 0.4 V | 128 | 127 | 128 |
| 0.6 V | 192 | 191 | 192 |
| 0 V | 0 | 0 | 0 |
| 0.78 V | 250 | 248 | 249 |
| trim code found at 27 C, 1.8 V | 33 | 52 | 16 |

The core (I(M4), the ramp's reference current) over 0..85 C at the three corners, from the
coretemp bench (`signoff sim signoff/lakra.toml coretemp --corner C`, commit aaa5610, core
array extracted): spread 0.58 / 0.55 / 0.60 %.

![I(M4) against temperature](docs/plots/core_temp.png)

The drawn array (layout/lakra_core_array.tcl; 86.6 x 331.7 um, 28,707 um2): the RC chains on
the left, and beside them, bottom to top, the MOS row (M4 at the centre of M7/M8, with M8C,
M4R and MVBP beside it, dummies at both ends), the 3x3 PNP array, R1, the R_X/R3 chains, RG and
the MIM capacitors CXF and CA; metal4 buses with the ports below.

![layout of lakra_core_array](docs/plots/core_layout.png)

Operating point with RAMP held at 0.85 V, the top of the range (`signoff sim signoff/lakra.toml
headroom --corner C`, commit aaa5610, before power-down, core array extracted; M4R's V_DS -
V_dsat on the netlists of 91d8abe: 0.126 / 0.119 / 0.138 V, docs/review.md, S4):

| node | tt | ss_cold | ff_hot |
|---|---|---|---|
| VREF (V) | 0.865 | 0.881 | 0.851 |
| VHOLD (V) | 0.445 | 0.411 | 0.520 |
| VG, the mirror's gate line (V) | 0.857 | 0.630 | 1.136 |
| VG's distance from the nearer rail (V) | 0.857 | 0.630 | 0.844 |
| output unit V_SD, source / cascode (V) | 0.299 / 0.651 | 0.280 / 0.490 | 0.331 / 0.799 |
| I(RAMP) at 0.85 V against 0.4 V | -0.016 % | -0.018 % | -0.014 % |

CI2 (`bash .ci/run` on a clean clone of 91d8abe, empty HOME, 8 cores): `make test` and
`make conv-tt` passed; SIGNOFF PASS on signoff/core.toml; SIGNOFF OPEN on
signoff/crossings.toml (only psrr_min_crossings, listed in signoff/pending); signoff/lakra.toml
failed on model_agreement and inl_model at ss_cold only, where the comparator's noise deck
gave no figure (docs/notes.md), and was stopped in its fault run. Commit a49f15e mends that
deck. CI3, the same on a clean clone of a49f15e: exit 0; SIGNOFF PASS on signoff/core.toml,
SIGNOFF OPEN on signoff/crossings.toml and signoff/lakra.toml, each open only on psrr_min
(listed in signoff/pending); 33 of 34 rows of lakra.toml met, five planted faults caught (the Z
switch among them). 28.7 minutes wall, 141.6 CPU minutes (user plus sys), a configuration:

| configuration | wall (min) | CPU (min) |
|---|---|---|
| core | 0.6 | 1.5 |
| crossings | 5.4 | 34.2 |
| lakra | 17.9 | 101.1 |

Before power-down
(commit b7200b0, 2026-12-24): 22.8 minutes wall, 128.0 CPU minutes, SIGNOFF PASS on all three.

Open items: **signoff/pending**, which CI prints: the lowest supply rejection between 10 Hz and
1 MHz (psrr_min, S2 of the design review; docs/attempts/psrr_min.md). Design failures
met on the way, with cause and fix: docs/notes.md. The design reviews' findings and the runs
that show them handled: docs/review.md.

## Two commands

On a fresh machine of this project's kind (ngspice with vlnggen, Verilator, Icarus, OpenROAD
and its flow scripts at FLOW_HOME, the `signoff` command on PATH, the SKY130 kit under
PDK_ROOT), from the project's root:

    make conv-tt     # the main job: builds the controller's d_cosim library and the venv, then
                     # trims and converts 0.2, 0.4, 0.6, 0 and 0.78 V with the whole channel at tt
    make test        # the tests: pytest of the measurement code, and the generated netlist
                     # checked against its generator

`make wake-clocked` runs the one clocked wake at tt (the controller in the loop from enable to
the first conversion; about half an hour or more of one core, so outside CI; benches/wakeclk.toml).

`bash .ci/run` does what CI does: installs, builds, runs `make test`, runs `signoff run` on
every configuration in signoff/ and prints signoff/pending.

## Sign-off

The project needs the `signoff` command (this machine's sign-off tool): `signoff run
signoff/lakra.toml` runs every bench at the three corners and holds each figure to the
specification's locked limits (signoff/lakra.limits.toml); signoff/crossings.toml and
signoff/core.toml hold the crossings and the drawn array. Its last line is the verdict, and
only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failure is listed in
signoff/pending, which CI prints.

## Layout of the project

- spice/: one block a file and the channel lakra.spice. The reference core is three leaves,
  joined in lakra_core.spice (whose header holds the core's derivation):
  lakra_core_array, the **drawn** leaf (the PNP array, the matched resistor chains, the MOS
  row with M4, M7/M8 and their copies, the caps CA and CXF), whose layout signoff extracts and
  simulates in every bench; lakra_core_tia and lakra_core_bias, **schematic** leaves (the TIA's
  cascodes, load and gain stage, the second loop's comparison and follower; the PMOS sources,
  biases and start-up). lakra_amp, lakra_cmp and lakra_out are schematic leaves;
  lakra_out.spice is typed out by spice/gen_lakra_out.py (the hand-written source); the others
  are hand-written.
- layout/: lakra_core_array.tcl, one Magic batch script that draws the array from the kit's
  device generators at explicit coordinates (`make layout` writes build/layout/; no GDS is
  committed).
- model/: lakra.py, the channel's error model (one function an error term, numpy); its bench
  benches/model.py fits it from block runs at the corner and compares it with the transistors.
- rtl/: the controller lakra_ctrl.sv, its d_cosim wrapper lakra_cosim.sv, and its benches.
- benches/: ngspice decks and the command benches (trim, conv, ripple: Python driving one
  ngspice session; logic: Verilator and Icarus).
- signoff/: lakra.toml (the channel at the locked corners), crossings.toml (the channel at the
  crossings), core.toml (the drawn array alone: DRC, LVS, psrr_10k_core), the locked
  lakra.limits.toml, pending.
- tests/: pytest of the measurement code; cases/ (project-written inputs), faults/ (planted
  faults, each a patch that signoff applies to a copy).
- docs/: datasheet.md (pins, operation, every row at every corner and crossing with its run
  and source, the model, the main curves), notes.md (design failures, cause and fix), review.md (the design reviews' findings
  and the runs that show them handled), attempts/ (rows missed after attempts), plots/
  (each PNG made by the plot_*.py beside it from bench run folders, named in its docstring;
  core_layout.png from plot_layout.py, which reads the built GDS).
- flow/: the controller through the stock OpenROAD flow, timed at slow and fast corners.
- `make sigma200`: the untrimmed slope's sigma from 200 mismatch samples at tt (outside CI).
