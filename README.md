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
 |   gain, second loop   |  |      +-------------+       |  groups; T low dumps a group    |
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

Runs of 2026-12-25 and 26. Four leaves are **drawn** and **extracted** from their layouts in every
bench: the reference core's matched array (lakra_core_array), the output stage (lakra_out),
the amplifier (lakra_amp) and the comparator (lakra_cmp); the core's TIA and bias leaves are
simulated from their **schematics** (signoff's tables call such a mixed run "schematic"; its
logs name the extracted leaves).
- **CI10**: `bash .ci/run` on a clean clone of commit 0920a03 with an empty HOME: `make test`,
  `make conv-tt`, then `signoff run` on every configuration in signoff/ at the locked corners
  (tt 1.8 V 27 C; ss_cold ss, 1.62 V, 0 C, res and cap high; ff_hot ff, 1.98 V, 85 C, res and
  cap low) and the crossings (ss_cold_hv, ff_hot_lv, ss_cold_lv_rclow, ff_hot_lv_rchigh).
  The source of every figure below unless another run is named. Verdicts and time: below the
  tables.
- **CI6**: the same on commit 872c411, before the output stage's trim was steered at its
  cascodes' sources. **CI2**: the same on commit 91d8abe, with only the core's array drawn:
  the figures before the three leaves were drawn.
- **SC** `make trimscan TRIMSCAN_CORNER=C`: all 64 trim codes measured at each corner (commit
  c0ed8c6, the same output stage as CI10).
- **S200** `make sigma200`: 200 mismatch samples at tt (schematic, commit aaa5610).

The verdict of `signoff run`, not this table, is the sign-off.

Pins, operation, every figure with its source and the main curves: **docs/datasheet.md**.

| row | limit | tt | ss_cold | ff_hot | bench | run | status |
|---|---|---|---|---|---|---|---|
| code_mid_tt: 0.4 V after trim | 124..132 | 128 |  |  | conv | CI10 | met |
| code_mid_corners | 120..136 | 128 | 127 | 128 | conv | CI10 | met |
| span_tt: code(0.6 V) - code(0.2 V) | 126..130 | 128 |  |  | conv | CI10 | met |
| span_corners | 124..132 | 128 | 127 | 127 | conv | CI10 | met |
| code_zero (own): 0 V | at most 8 | 0 | 0 | 0 | conv | CI10 | met |
| code_top (own): 0.78 V | 241.6..257.6 | 249 | 248 | 248 | conv | CI10 | met |
| slope_untrimmed, code 32 (V/us) | 0.125..0.1875 | 0.1470 | 0.1294 | 0.1695 | ramp | CI10 | met |
| slope_sigma, 30 mismatch samples | sigma/mean at most 3 % | 1.33 % |  |  | ramp | CI10 | met |
| slope_trimmed_drift, 0..85 C x 1.62..1.98 V | at most 2 % | 0.65 % | 0.70 % | 0.66 % | trim | CI10 | met |
| trim_range: the slope's (s63 - s0) / (s63 + s0) | at least 25 % | 25.080 % | 25.081 % | 25.079 % | trimdac | CI10 | met |
| trim_step: the slope's largest step, share of (s0 + s63) / 2 | at most 0.8 % | 0.7980 % | 0.7979 % | 0.7988 % | trimdac | CI10 | met |
| trim_step_positive: the slope's smallest step | at least 0 | 0.7947 % | 0.7950 % | 0.7948 % | trimdac | CI10 | met |
| trim_ratio_range (own): the same of the mirror ratio, I(RAMP) | at least 25 % | 25.097 % | 25.097 % | 25.096 % | trimdac | CI10 | met |
| trim_ratio_step (own): the mirror ratio's largest step | at most 0.8 % | 0.7970 % | 0.7969 % | 0.7976 % | trimdac | CI10 | met |
| trim_ratio_step_positive (own): its smallest step | at least 0 | 0.7967 % | 0.7967 % | 0.7965 % | trimdac | CI10 | met |
| trim_superposition (own): code 63's slope, superposed against measured | within 0.002 % | -0.0006 % | -0.0005 % | -0.0005 % | trimdac | CI10 | met |
| ripple_mid, 20 mV at 1 MHz on VDD | at most 1 LSB | 0.077 | 0.008 | 0.044 | ripple | CI10 | met |
| ripple_at_trim (own): slope at the trimmed code | within 3 % | +0.04 % | +0.55 % | +0.72 % | ripple | CI10 | met |
| supply_current | at most 140 uA | 68.8 uA |  |  | idd | CI10 | met |
| psrr_dc (own): VREF over 1.62..1.98 V, a slow supply transient | at least 51 dB | 58.4 dB | 57.0 dB | 56.6 dB | psrr | CI10 | met |
| psrr_min (own): lowest rejection, 10 Hz..1 MHz | at least 40 dB | 37.7 dB | 36.6 dB | 37.9 dB | psrr | CI10 | **unmet** (pending) |
| psrr_10k | at least 40 dB | 50.8 dB | 47.7 dB | 52.2 dB | psrr | CI10 | met |
| psrr_1m (stretch) | at least 25 dB | 55.4 dB | 43.1 dB | 55.2 dB | psrr | CI10 | met |
| psrr_10k_core (own, core.toml): the drawn array with the core's other leaves as schematics | at least 40 dB | 50.8 dB | 47.8 dB | 52.2 dB | corepsrr | CI10 | met |
| pm_core: the core's TIA loop | at least 45 deg | 61.2 | 63.3 | 60.0 | loopcore | CI10 | met |
| pm_core2 (own): the core's second loop | at least 45 deg | 54.7 | 56.5 | 54.6 | loopcore2 | CI10 | met |
| pm_amp: the amplifier's loop | at least 45 deg | 60.7 | 60.7 | 59.1 | loopamp | CI10 | met |
| pm_amp_drawn (own, amp.toml): the drawn amplifier, other leaves schematic | at least 45 deg | 61.5 | 61.8 | 59.7 | loopamp | CI10 | met |
| startup_vref | within 1 % | 6e-05 % | 6e-05 % | 1e-05 % | startup | CI10 | met |
| startup_time: VREF's settling after the supply ramp, not a readiness time (a first conversion waits for ready) | at most 100 us | 45.9 us | 80.2 us | 38.4 us | startup | CI10 | met |
| idd_pd (own): VDD current, EN low | at most 1 uA (target 0.1 at tt) | 0.0047 uA | 0.0045 uA | 0.0068 uA | pd | CI10 | met |
| wake_time (own): EN's rise to ready | at most 200 us | 200 us | 200 us | 200 us | wake | CI10 | met |
| wake_slope (own): first ramp after the wake against a settled one | within 0.4 % | -0.000 % | -0.000 % | -0.000 % | wake | CI10 | met |
| wake_vref_shift (own): VREF after the wake against the EN-high operating point | within 0.3 mV | -0.0005 mV | -0.0005 mV | -0.0001 mV | wake | CI10 | met |
| cmp_offset (reported): trip error at the ramp's slope, delay in it | - | 2.58 mV | 2.68 mV | 2.56 mV | cmp | CI10 | - |
| cmp_offset_drawn (own, cmp.toml): the drawn comparator, within 1 LSB | within 3.125 mV | 2.58 mV | 2.68 mV | 2.56 mV | cmp | CI10 | met |
| cmp_offset_sigma, 30 samples (reported) | - | 2.68 mV |  |  | cmp | CI10 | - |
| cmp_noise, .noise estimate (reported): a lower bound, its band set by the whole chain at balance, not by the preamplifiers that a moving ramp passes through | - | 17.1 uV | 13.8 uV | 26.2 uV | cmpnoise | CI10 | - |
| logic_bench, logic_reset | 0, 0 | 0, 0 |  |  | logic | CI10 | met |
| flow_setup, flow_hold (slow and fast corners, 5 % derate) | at least 0 | 13.48 ns, 0.086 ns |  |  | flow | CI10 | met |
| flow_violations | 0 | 0 |  |  | flow | CI10 | met |
| slope_untrimmed_drawn (own, out.toml): the drawn output stage, other leaves schematic (V/us) | 0.125..0.1875 | 0.1472 | 0.1295 | 0.1697 | ramp | CI10 | met |
| model_agreement: the model's code of 0.4 V at code 32 against the transistors' | at most 1 LSB | 0 | 1 | 0 | model | CI10 | met |
| trip time, model minus transistors (reported) | - | -0.25 LSB | -0.26 LSB | -0.36 LSB | model | CI10 | - |
| inl (stretch), over 256 codes at the trim code, from the model | at most 0.5 LSB | 0.089 | 0.095 | 0.112 | model | CI10 | met |
| inl_model (own): the same, held as a bar | at most 0.5 LSB | 0.089 | 0.095 | 0.112 | model | CI10 | met |
| noise of one conversion, an estimate (reported): a lower bound, leaving out the ramp current's own noise and taking cmp_noise as it stands | - | 0.039 LSB | 0.037 LSB | 0.043 LSB | model | CI10 | - |
| DRC, LVS of the four drawn leaves (core, out, amp, cmp configurations) | clean, match | clean, match | | | signoff | CI10 | met |

What drawing the output stage, the amplifier and the comparator moved (CI2, only the core's
array drawn, against CI6, four leaves drawn; tt / ss_cold / ff_hot):

| figure | CI2 | CI6 | why |
|---|---|---|---|
| slope_untrimmed (V/us) | 0.1546 / 0.1354 / 0.1793 | 0.1471 / 0.1296 / 0.1692 | -4.3 to -5.6 %: RAMP's extracted 0.94 pF, most of it the MIM tiles' metal4-over-metal3 term of Magic's rules, 4.4 % of C_R (docs/review.md, D4) |
| trim code found at 27 C, 1.8 V | 33 / 52 / 16 | 40 / 58 / 23 | the slower untrimmed ramp |
| pm_amp (deg) | 63.4 / 64.1 / 61.0 | 60.6 / 60.7 / 59.1 | VG's wiring and gate electrodes (D5); VG's pole 7.8 / 5.7 / 10.0 MHz |
| cmp_offset: trip error with the delay in it (mV) | 1.47 / 1.53 / 1.46 | 2.58 / 2.68 / 2.56 | the comparator's delay 8.1 to 16.3 ns at tt (D6) |
| inl (LSB, model) | 0.061 / 0.053 / 0.140 | 0.294 / 0.192 / 0.260 | the ramp's measured bend, the model's shape term: at most 4.4 to 6.0 ns at mid-range, about 1 ns before (CI3 at tt); most of it the trim groups' nodes joining RAMP part-way up the ramp (below) |
| ripple_mid (LSB) | 0.086 / 0.119 / 0.068 | 0.113 / 0.117 / 0.128 | |
| cmp_noise, estimate (uV) | 51.8 / 37.5 / 71.6 (CI3) | 17.1 / 13.8 / 26.2 | not understood (D12) |

Every other row moved by less than its last printed digit or a code.

What steering the trim at the output units' cascodes' sources moved (CI6 against CI10; tt /
ss_cold / ff_hot; the slope figures of CI6's output stage from the trimdac bench's first form
and a full scan, docs/attempts/trim_slope.md):

| figure | CI6 | CI10 | why |
|---|---|---|---|
| the slope's range about its centre, trim_range (%) | 24.963 at tt (full scan) | 25.080 / 25.081 / 25.079 | a trim group's node no longer joins RAMP when it is steered there |
| the slope's largest step, trim_step (%) | 0.861 at tt (full scan) | 0.7980 / 0.7979 / 0.7988 | the same |
| inl (LSB, model) | 0.294 / 0.192 / 0.260 | 0.089 / 0.095 / 0.112 | the same: the groups' nodes joining RAMP part-way up the ramp bent it |
| ripple_mid (LSB) | 0.113 / 0.117 / 0.128 | 0.077 / 0.008 / 0.044 | not analysed |
| model_agreement (LSB) | 0 / 0 / 0 | 0 / 1 / 0 | at ss_cold the model's trip, 0.26 LSB early, gives 154 where the transistors give 155 |
| trim code found at 27 C, 1.8 V | 40 / 58 / 23 | 40 / 59 / 23 | |
| slope_trimmed_drift (%) | 0.69 / 0.65 / 0.75 | 0.65 / 0.70 / 0.66 | |

At the crossings (CI10; the project's rows of signoff/crossings.toml):

| row | limit | ss_cold_hv | ff_hot_lv | ss_cold_lv_rclow | ff_hot_lv_rchigh | bench |
|---|---|---|---|---|---|---|
| slope_reach: code-32 slope (V/us) | 0.1254..0.2094 | 0.1449 | 0.1505 | 0.1622 | 0.1349 | ramp |
| code_mid_crossings: 0.4 V after trim | 120..136 | 127 | 128 | 127 | 129 | conv |
| span_crossings | 124..132 | 126 | 128 | 127 | 128 | conv |
| pm_amp_crossings (deg) | at least 45 | 59.8 | 61.2 | 58.1 | 62.3 | loopamp |
| pm_core_crossings (deg) | at least 45 | 61.2 | 62.8 | 59.6 | 64.6 | loopcore |
| pm_core2_crossings (deg) | at least 45 | 57.2 | 54.0 | 59.3 | 53.6 | loopcore2 |
| startup_vref_crossings | within 1 % | 3e-05 % | 1e-05 % | 3e-05 % | 4e-05 % | startup |
| startup_time_crossings: VREF's settling, not a readiness time | at most 100 us | 37.3 us | 61.6 us | 75.2 us | 61.1 us | startup |
| psrr_min_crossings: lowest rejection, 10 Hz..1 MHz | at least 40 dB | 38.4 dB | 35.3 dB | 34.6 dB | 36.5 dB | psrr (**unmet**, pending) |
| idd_pd_crossings: VDD current, EN low | at most 1 uA | 0.0046 uA | 0.0067 uA | 0.0043 uA | 0.0069 uA | pd |
| wake_slope_crossings | within 0.4 % | -0.000 % | -0.000 % | -0.000 % | -0.000 % | wake |
| wake_vref_shift_crossings | within 0.3 mV | -0.0003 mV | 0.0000 mV | 0.0003 mV | 0.0004 mV | wake |
| trim code found at 27 C, 1.8 V | - | 43 | 37 | 28 | 52 | conv |

The comparator's own bench at the crossings (`signoff sim signoff/crossings.toml cmp
--schematic`, schematic, commit aaa5610, before power-down; no row judges it there): offset 1.39 / 1.50 / 1.42 /
1.55 mV, delay 8.9 / 9.6 / 9.1 / 9.9 ns, delay change from 0.2 to 0.6 V of common mode
-0.05 / -0.09 / -0.04 / -0.08 ns.

Conversions of the whole channel, controller in the loop (lakra_ctrl in Verilator through
ngspice's d_cosim, 50 MHz), after the 27 C, 1.8 V trim, at the corner's temperature and
supply (conv bench, CI10):

| VIN | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.2 V | 64 | 64 | 64 |
| 0.4 V | 128 | 127 | 128 |
| 0.6 V | 192 | 191 | 191 |
| 0 V | 0 | 0 | 0 |
| 0.78 V | 249 | 248 | 248 |
| trim code found at 27 C, 1.8 V | 40 | 59 | 23 |

The core (I(M4), the ramp's reference current) over 0..85 C at the three corners, from the
coretemp bench (`signoff sim signoff/lakra.toml coretemp --corner C`, commit aaa5610, core
array extracted): spread 0.58 / 0.55 / 0.60 %.

![I(M4) against temperature](docs/plots/core_temp.png)

The drawn leaves (`make layout`; areas from signoff's LVS check, CI10; in all 69,900 um2,
0.070 mm2, of the macro's 0.15 mm2 limit, with the core's TIA and bias leaves still to draw):

| leaf | script | size (um) | area (um2) | matching |
|---|---|---|---|---|
| lakra_core_array | layout/lakra_core_array.tcl | 86.6 x 331.7 | 28,707 | M4 at the centre of M7/M8 (ABBA), dummies; 3x3 PNP, Q1 central; interleaved resistor chains |
| lakra_out | layout/lakra_out.tcl | 164.3 x 97.8 | 16,056 | 259 units in one array with a dummy ring, input and output units interleaved, each trim group point-symmetric about the centre; C_R and C_F as MIM blocks over the array |
| lakra_amp | layout/lakra_amp.tcl | 159.3 x 99.9 | 15,914 | lvt pair ABBA in two mirrored rows, mirror ABBA, dummies; MD in one row; the 15 MIM tiles over the devices |
| lakra_cmp | layout/lakra_cmp.tcl | 62.1 x 148.8 | 9,237 | input pair common-centroid in two stacks with dummies |

The core's array: the RC chains on the left, and beside them, bottom to top, the MOS row (M4
at the centre of M7/M8, with M8C, M4R and MVBP beside it, dummies at both ends), the 3x3 PNP
array, R1, the R_X/R3 chains, RG and the MIM capacitors CXF and CA; metal4 buses with the
ports below.

![layout of lakra_core_array](docs/plots/core_layout.png)

The output stage (drawn without metal3 and metal4, so the unit array under C_R and C_F
shows; R_F on the right, the trim and reset inverters below):

![layout of lakra_out](docs/plots/out_layout.png)

The amplifier (without metal3 and metal4: the MIM tiles' area is the cell's; RI on the left)
and the comparator (its 130 um load resistors set its height):

![layout of lakra_amp](docs/plots/amp_layout.png)
![layout of lakra_cmp](docs/plots/cmp_layout.png)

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

CI14 (`CI=true HOME=$(mktemp -d) bash .ci/run` on a fresh clone of 783e206, whose changes since
CI10's 0920a03 are documents, comments, a plot, the open list and one rearrangement of the
benches' measurement code; 8 cores): exit 0; in the reports of lakra.toml and crossings.toml
each row's worst value and range equal to CI10's. `make test`
and `make conv-tt` passed; SIGNOFF PASS on signoff/core.toml, out.toml, amp.toml and cmp.toml
(DRC, LVS, their rows, each planted layout fault caught by LVS); SIGNOFF OPEN on
signoff/crossings.toml and signoff/lakra.toml, each open only on psrr_min (listed in
signoff/pending); 37 of 38 rows of lakra.toml met; the five planted faults of lakra.toml
caught. lakra.toml runs on every core, the other configurations and the main job beside it at
a lower priority. 37.1 minutes wall and 255.2 CPU minutes (user plus sys) for everything CI
ran: **over the 30 minutes wall and the 160 CPU minutes aimed at, and over the 200 that is the
limit** (signoff/pending, ci:cpu_minutes):

| run | wall (min) | CPU (min) |
|---|---|---|
| lakra | 36.0 | 172.2 |
| crossings | 10.7 | 58.5 |
| conv-tt (the main job) | 24.9 | 11.7 |
| amp | 15.0 | 4.6 |
| core | 1.3 | 2.8 |
| cmp | 4.8 | 2.2 |
| out | 0.9 | 2.1 |

(Wall times overlap; the smaller configurations wait at a lower priority while lakra.toml fills
the cores.) The same work takes more or less CPU with the machine's load: crossings.toml, whose
benches and leaves other than the output stage have not changed since CI6, took 43.3 (CI6),
34.4 (CI9, on a0cbbf7), 49.1 (CI10), 41.6 (CI11, on 090b2ed), 40.6 (CI12, on fe2bd3e), 46.6
(CI13, on 702200f) and 58.5 (CI14) CPU minutes, and the whole of CI 147.8 (CI9, where one
planted fault's runs ended early), 215.7 (CI10, 31.5 minutes wall), 202.8 (CI11, 29.6 minutes),
199.0 (CI12, 29 minutes), 227.7 (CI13, 32.7 minutes) and 255.2 (CI14, 37.1 minutes). The
trimdac bench now runs thirteen
transients a corner, each from its own operating point, where it ran one: at tt by hand 233 CPU
seconds (the ramp bench took 38 s in the same hour) against 108 s for the earlier bench (the
ramp bench then 31 s).

Open items: **signoff/pending**, which CI prints: the lowest supply rejection between 10 Hz and
1 MHz (psrr_min, S2 of the design review; docs/attempts/psrr_min.md) and CI's CPU time.
Design failures met on the way, with cause and fix: docs/notes.md. The design reviews'
findings and the runs that show them handled: docs/review.md.

## Two commands

On a fresh machine of this project's kind (ngspice with vlnggen, Verilator, Icarus, OpenROAD
and its flow scripts at FLOW_HOME, the `signoff` command on PATH, the SKY130 kit under
PDK_ROOT), from the project's root:

    make conv-tt     # the main job: builds the controller's d_cosim library and the venv, then
                     # trims and converts 0.2, 0.4, 0.6, 0 and 0.78 V with the whole channel at tt
    make test        # the tests: pytest of the measurement code, and the generated netlist
                     # checked against its generator

`make trimscan` measures the ramp's slope at all 64 trim codes at tt (TRIMSCAN_CORNER=ss_cold or
ff_hot for the others; about 15 CPU minutes, outside CI), against the trimdac bench's
superposition from 12 of them.
`make wake-clocked` runs the one clocked wake at tt (the controller in the loop from enable to
the first conversion; about half an hour or more of one core, so outside CI; benches/wakeclk.toml).

`bash .ci/run` does what CI does: installs, builds, runs `make test`, runs `signoff run` on
every configuration in signoff/ and prints signoff/pending.

## Sign-off

The project needs the `signoff` command (this machine's sign-off tool): `signoff run
signoff/lakra.toml` runs every bench at the three corners and holds each figure to the
specification's locked limits (signoff/lakra.limits.toml); signoff/crossings.toml holds the
crossings, and signoff/core.toml, out.toml, amp.toml and cmp.toml each drawn leaf alone (DRC,
LVS, a planted layout fault, one row on the extracted leaf). Its last line is the verdict, and
only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failure is listed in
signoff/pending, which CI prints.

## Layout of the project

- spice/: one block a file and the channel lakra.spice. The reference core is three leaves,
  joined in lakra_core.spice (whose header holds the core's derivation): lakra_core_array, a
  **drawn** leaf (the PNP array, the matched resistor chains, the MOS row with M4, M7/M8 and
  their copies, the caps CA and CXF); lakra_core_tia and lakra_core_bias, **schematic** leaves
  (the TIA's cascodes, load and gain stage, the second loop's comparison and follower; the PMOS
  sources, biases and start-up). lakra_out, lakra_amp and lakra_cmp are **drawn** leaves.
  signoff extracts every drawn leaf's layout and simulates it in every bench of lakra.toml and
  crossings.toml. lakra_out.spice is typed out by spice/gen_lakra_out.py (the hand-written
  source); the others are hand-written. Each file keeps short reasons beside its devices; the
  derivations of the output stage, the amplifier and the comparator are in docs/design.md.
- layout/: one Magic batch script a drawn leaf (lakra_core_array.tcl, lakra_out.tcl,
  lakra_amp.tcl, lakra_cmp.tcl), each drawing from the kit's device generators at explicit
  coordinates, no router; leaf.tcl holds the helpers they share. `make layout` writes
  build/layout/ (no GDS is committed); `make plots-layout` draws their plots.
- model/: lakra.py, the channel's error model (one function an error term, numpy); its bench
  benches/model.py fits it from block runs at the corner and compares it with the transistors.
- rtl/: the controller lakra_ctrl.sv, its d_cosim wrapper lakra_cosim.sv, and its benches.
- benches/: ngspice decks and the command benches (trim, trimdac, conv, ripple: Python driving
  one ngspice session; logic: Verilator and Icarus).
- signoff/: lakra.toml (the channel at the locked corners), crossings.toml (the channel at the
  crossings), one configuration a drawn leaf with DRC, LVS, a planted layout fault and one row
  on that leaf extracted, the other leaves schematic: core.toml (the array: psrr_10k_core),
  out.toml (the output stage: slope_untrimmed_drawn), amp.toml (the amplifier: pm_amp_drawn),
  cmp.toml (the comparator: cmp_offset_drawn); the locked lakra.limits.toml, pending.
- tests/: pytest of the measurement code; cases/ (project-written inputs), faults/ (planted
  faults, each a patch that signoff applies to a copy).
- docs/: datasheet.md (pins, operation, every row at every corner and crossing with its run
  and source, the model, the main curves), design.md (the blocks' derivations), notes.md
  (design failures, cause and fix), review.md (the design reviews' findings and the runs that
  show them handled), attempts/ (rows missed after attempts), plots/ (each PNG made by the
  plot_*.py beside it from bench run folders, named in its docstring; the leaves' layout
  plots from plot_layout.py, which reads the built GDS).
- flow/: the controller through the stock OpenROAD flow, timed at slow and fast corners.
- `make sigma200`: the untrimmed slope's sigma from 200 mismatch samples at tt (outside CI).
