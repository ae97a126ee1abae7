# Lakra: 8-bit single-slope ADC channel, SKY130 (datasheet)

Lakra converts a voltage of 0 to 0.8 V into an 8-bit code in 5.12 us at a 50 MHz count clock.
It is built for a sensor-hub chip whose logic shares its supply. Its ramp current is the drain
current of an nfet_01v8, M4, whose gate a bandgap core holds at the device's
zero-temperature-coefficient (ZTC) voltage. The core's two bipolar branches are kept equal by
a transimpedance amplifier (TIA) built on a pair matched to M4 (the bandgap-TIA reference of
Bendali and Audet, "A 1-V CMOS Current Reference With Temperature and Process Compensation",
IEEE TCAS-I, 2007), so that threshold shifts cancel. One gain trim at 27 C, 1.8 V (a 6-bit
ramp-mirror ratio on static pins) holds the gain within 2 % from 0 to 85 C over the supply.

**Sources of the figures.** Each figure names the run that made it and says where it comes
from:
- **extracted**: the drawn leaves (the reference core's matched array lakra_core_array, the
  output stage lakra_out, the amplifier lakra_amp and the comparator lakra_cmp) are extracted
  from their layouts (capacitance only), and the core's two other leaves (lakra_core_tia,
  lakra_core_bias) are simulated from their schematics (signoff's own tables call such a mixed
  run "schematic"; its logs name the extracted leaves);
- **core extracted**: only the core's matched array is extracted, every other leaf simulated
  from its schematic (the runs before the three leaves were drawn);
- **schematic**: every leaf is simulated from its schematic;
- **model**: the error model (model/lakra.py) is evaluated with parameters that its bench
  fitted at the corner.

The runs:

| run | command | commit | source |
|---|---|---|---|
| CI10 | `bash .ci/run` on a clean clone with an empty HOME (2026-12-26): `signoff run` on every configuration in signoff/ | 0920a03 | extracted; signoff/amp.toml, cmp.toml, out.toml: that leaf extracted alone, the other leaves schematic; signoff/core.toml: the array alone extracted |
| CI6 | the same (2026-12-25), before the output stage's trim was steered at its cascodes' sources | 872c411 | extracted, as CI10 |
| CI2 | the same (2026-12-25) | 91d8abe | core extracted |
| S200 | `make sigma200` (200 mismatch samples at tt) | aaa5610 | schematic |
| M3 | `signoff sim signoff/lakra.toml model --corner tt,ss_cold,ff_hot` (2026-12-24) | 6bb815b | **model**, fitted on core-extracted block runs |
| P1 | `signoff sim signoff/lakra.toml BENCH --corner tt,ss_cold,ff_hot` for the curves below (coretemp, trim, psrr, startup) (2026-12-24) | bab76d0 | core extracted |
| SC | `make trimscan TRIMSCAN_CORNER=C` at tt, ss_cold and ff_hot: the trimdac bench with all 64 codes measured (2026-12-25) | c0ed8c6 | extracted |
| TS | `signoff sim signoff/lakra.toml trimsettle --corner tt,ss_cold,ff_hot`: the ramp current after a trim code change (2026-12-25) | c0ed8c6 | extracted |

Corners (the specification's): **tt** 1.8 V, 27 C, typical devices; **ss_cold** slow devices,
1.62 V, 0 C, resistors and capacitors high; **ff_hot** fast devices, 1.98 V, 85 C, resistors
and capacitors low. Crossings (the project's own): **ss_cold_hv** ss, 0 C, 1.98 V;
**ff_hot_lv** ff, 85 C, 1.62 V; **ss_cold_lv_rclow** ss, 0 C, 1.62 V, resistors and capacitors
low; **ff_hot_lv_rchigh** ff, 85 C, 1.62 V, resistors and capacitors high.

## Pins

The analog channel (spice/lakra.spice, subcircuit lakra):

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; 69 uA at tt (CI10) |
| EN | input | 1.8 V CMOS from lakra_ctrl's en: high on; low turns every branch off (power-down, below) |
| VIN | input | the voltage converted, 0 to 0.8 V; drive it from at most 1 kohm (the benches' source) |
| RST | input | high: the ramp capacitor is shorted; its fall starts a ramp (from lakra_ctrl's ramp_rst) |
| T0..T5 | input, static | trim code, 0 to 63; 32 is untrimmed; code c gives a ramp current of I_ZTC (94 + c) / 100; after a change, wait 50 us before a conversion (Operation) |
| CMP | output | rises when RAMP passes VIN (to lakra_ctrl's cmp) |
| VREF | output | the core's reference voltage, M4's gate (0.85 to 0.88 V); observation only |
| RAMP | output | the ramp, top of C_R; observation only. Leave it unloaded in use (no pad, probe or test bus): any load adds to C_R (17.4 / 19.4 / 15.5 pF on RAMP at tt / ss_cold / ff_hot, CI10, model) and lowers the slope in proportion |

The controller (rtl/lakra_ctrl.sv, synthesisable SystemVerilog; routed through the kit's
standard-cell flow):

| pin | direction | function |
|---|---|---|
| clk | input | count clock, 50 MHz |
| rst_n | input | asynchronous reset, active low |
| enable | input | asynchronous, high: channel on; through two synchroniser flops to en |
| start | input | request for one conversion, sampled on clk; ignored (not queued) while ready is low |
| cmp | input | from CMP, asynchronous (two-flop synchroniser) |
| en | output | to EN, from a flop: every low lasts at least one clock cycle |
| ready | output | high WAKE_CYCLES (parameter, 10000: 200 us at 50 MHz) clock cycles after en rises; low while en is low |
| ramp_rst | output | to RST |
| code[7:0] | output | the conversion's result |
| valid | output | one-cycle pulse with the code |

## Operation

Idle, ramp_rst holds C_R shorted. On start, ramp_rst stays high for 8 more cycles and then
falls; the counter runs from that clock edge. CMP's first synchronised high at count c gives
code = c - 2 (the synchroniser's two counts removed): a trip between edges m - 1 and m reads
m - 1. The code is floored at 0 (CMP already high at release) and is 255 when no trip is seen
within 258 counts. valid pulses with the code and the controller returns to idle.

Trim once, at 27 C and 1.8 V: choose the code whose slope is nearest 0.15625 V/us (the trimmed
ramp crosses 0.8 V at 5.12 us). The trim bench's search and the model's choice agree within one
code (below). Each code raises the slope. About the centre slope (s0 + s63) / 2 the codes span
(s63 - s0) / (s63 + s0) = 25.080 % at tt (25.081 / 25.079 % at ss_cold / ff_hot), in steps of
at most 0.798 % of that centre slope at tt (0.798 / 0.799 %; trimdac, CI10): code 0 gives about
0.75 and code 63 about 1.25 times the centre slope, so about the untrimmed code 32 the range is
-25.4 % to +24.6 %. The trim pins are static: a change of T0..T5 swings the output stage's trim
groups and kicks the ramp current by about 2 %, which settles through its gate line's filter
(R_F C_F); wait 50 us after a change before a conversion (within 0.01 % after 35 / 41 / 28 us
at tt / ss_cold / ff_hot, for a change from code 0 to 63; trimsettle, TS).

Power-down: enable low reaches en (EN) two or three clock edges later; en low aborts a
conversion in progress (no valid), clears ready, holds ramp_rst high and ignores start. In
the channel EN low pulls the core's TIA output X7 to VDD (so its gain stage, and through the
diode MPD every PMOS source, carries only leakage; the bias lines settle at their diodes'
zero-current levels), Z and the PNP bases VBB to VSS, and holds the start-up disarmed; the
amplifier pulls the mirror's gate line VG to VDD and its N1 to VSS; the comparator holds CMP
low. enable high: en rises, the core restarts through its own start-up as after a supply
ramp, and ready rises WAKE_CYCLES cycles later; the first conversion after ready is as good
as a settled one (figures below). The wake count runs on clock edges: ready comes
WAKE_CYCLES edges after en's rise, 200 us with the 50 MHz clock; a slower or paused clock only
lengthens the wake, a faster one needs WAKE_CYCLES scaled with it (the analog wake is fixed in
time).

Start-up: the core starts by itself from a supply ramp of 1 us to 1 ms. The first conversion
waits for ready: hold rst_n or enable low until the supply has settled; ready then rises
WAKE_CYCLES cycles (200 us at 50 MHz) after en, the wake that the power-down figures below
judge. The startup_time rows (VREF within 1 % of its settled value, at most 80.2 us after the
supply ramp over the corners and crossings, CI10, extracted) are VREF's settling, not a
readiness time: after VREF the amplifier's output VG and the output units' gate line VGF still
settle (VGF within 0.3 mV 148.9 us after EN's rise at ss_cold; wake bench, CI2, core array
extracted, other leaves schematic), so a ramp started 100 us after a fast supply ramp at
ss_cold runs far slow. No bench times a first conversion from the supply itself.

## Figures at the corners

Every row of the specification, then the project's own rows (CI10, extracted, unless named).

| row | limit | tt | ss_cold | ff_hot | run, source |
|---|---|---|---|---|---|
| code_mid_tt: 0.4 V after trim | 124..132 | 128 |  |  | CI10 |
| code_mid_corners | 120..136 | 128 | 127 | 128 | CI10 |
| span_tt: code(0.6 V) - code(0.2 V) | 126..130 | 128 |  |  | CI10 |
| span_corners | 124..132 | 128 | 127 | 127 | CI10 |
| code_zero (own): 0 V | at most 8 | 0 | 0 | 0 | CI10 |
| code_top (own): 0.78 V | 241.6..257.6 | 249 | 248 | 248 | CI10 |
| slope_untrimmed, code 32 (V/us) | 0.125..0.1875 | 0.1470 | 0.1294 | 0.1695 | CI10 |
| slope_sigma, 30 mismatch samples | sigma/mean at most 3 % | 1.33 % |  |  | CI10 |
| slope_trimmed_drift, 0..85 C x 1.62..1.98 V | at most 2 % | 0.65 % | 0.70 % | 0.66 % | CI10 |
| trim_range: the slope's (s63 - s0) / (s63 + s0) | at least 25 % | 25.080 % | 25.081 % | 25.079 % | CI10 |
| trim_step: the slope's largest step, share of (s0 + s63) / 2 | at most 0.8 % | 0.7980 % | 0.7979 % | 0.7988 % | CI10 |
| trim_step_positive: the slope's smallest step | at least 0 | 0.7947 % | 0.7950 % | 0.7948 % | CI10 |
| trim_ratio_range (own): the same of the mirror ratio, I(RAMP) | at least 25 % | 25.097 % | 25.097 % | 25.096 % | CI10 |
| trim_ratio_step (own): the mirror ratio's largest step | at most 0.8 % | 0.7970 % | 0.7969 % | 0.7976 % | CI10 |
| trim_ratio_step_positive (own): its smallest step | at least 0 | 0.7967 % | 0.7967 % | 0.7965 % | CI10 |
| trim_superposition (own): code 63's slope, superposed against measured | within 0.002 % | -0.0006 % | -0.0005 % | -0.0005 % | CI10 |
| ripple_mid, 20 mV at 1 MHz on VDD | at most 1 LSB | 0.077 | 0.008 | 0.044 | CI10 |
| ripple_at_trim (own): slope at the trimmed code | within 3 % | +0.04 % | +0.55 % | +0.72 % | CI10 |
| supply_current | at most 140 uA | 68.8 uA |  |  | CI10 |
| psrr_dc (own): VREF over 1.62..1.98 V, a slow supply transient | at least 51 dB | 58.4 dB | 57.0 dB | 56.6 dB | CI10 |
| psrr_min (own): lowest rejection, 10 Hz..1 MHz | at least 40 dB | 37.7 dB | 36.6 dB | 37.9 dB | CI10 |
| psrr_10k | at least 40 dB | 50.8 dB | 47.7 dB | 52.2 dB | CI10 |
| psrr_1m (stretch) | at least 25 dB | 55.4 dB | 43.1 dB | 55.2 dB | CI10 |
| psrr_10k_core (own, core.toml): the drawn array with the core's other leaves as schematics | at least 40 dB | 50.8 dB | 47.8 dB | 52.2 dB | CI10 |
| pm_core: the core's TIA loop | at least 45 deg | 61.2 | 63.3 | 60.0 | CI10 |
| pm_core2 (own): the core's second loop | at least 45 deg | 54.7 | 56.5 | 54.6 | CI10 |
| pm_amp: the amplifier's loop | at least 45 deg | 60.7 | 60.7 | 59.1 | CI10 |
| pm_amp_drawn (own, amp.toml): the drawn amplifier, other leaves schematic | at least 45 deg | 61.5 | 61.8 | 59.7 | CI10 |
| startup_vref | within 1 % | 6e-05 % | 6e-05 % | 1e-05 % | CI10 |
| startup_time: VREF's settling after the supply ramp, not a readiness time (a first conversion waits for ready) | at most 100 us | 45.9 us | 80.2 us | 38.4 us | CI10 |
| idd_pd (own): VDD current, EN low | at most 1 uA (target 0.1 at tt) | 0.0047 uA | 0.0045 uA | 0.0068 uA | CI10 |
| wake_time (own): EN's rise to ready | at most 200 us | 200 us | 200 us | 200 us | CI10 |
| wake_slope (own): first ramp after the wake against a settled one | within 0.4 % | -0.000 % | -0.000 % | -0.000 % | CI10 |
| wake_vref_shift (own): VREF after the wake against the EN-high operating point | within 0.3 mV | -0.0005 mV | -0.0005 mV | -0.0001 mV | CI10 |
| cmp_offset (reported): trip error at the ramp's slope, delay in it | - | 2.58 mV | 2.68 mV | 2.56 mV | CI10 |
| cmp_offset_drawn (own, cmp.toml): the drawn comparator, within 1 LSB | within 3.125 mV | 2.58 mV | 2.68 mV | 2.56 mV | CI10 |
| cmp_offset_sigma, 30 samples (reported) | - | 2.68 mV |  |  | CI10 |
| cmp_noise, .noise estimate (reported): a lower bound, its band set by the whole chain at balance, not by the preamplifiers that a moving ramp passes through | - | 17.1 uV | 13.8 uV | 26.2 uV | CI10 |
| logic_bench, logic_reset | 0, 0 | 0, 0 |  |  | CI10 (digital simulation) |
| flow_setup, flow_hold (slow and fast corners, 5 % derate) | at least 0 | 13.48 ns, 0.086 ns |  |  | CI10 (flow) |
| flow_violations | 0 | 0 |  |  | CI10 (flow) |
| slope_untrimmed_drawn (own, out.toml): the drawn output stage, other leaves schematic (V/us) | 0.125..0.1875 | 0.1472 | 0.1295 | 0.1697 | CI10 |
| model_agreement: the model's code of 0.4 V at code 32 against the transistors' | at most 1 LSB | 0 | 1 | 0 | CI10, model against extracted |
| trip time, model minus transistors (reported) | - | -0.25 LSB | -0.26 LSB | -0.36 LSB | CI10, model against extracted |
| inl (stretch), over 256 codes at the trim code, from the model | at most 0.5 LSB | 0.089 | 0.095 | 0.112 | CI10, model |
| inl_model (own): the same, held as a bar | at most 0.5 LSB | 0.089 | 0.095 | 0.112 | CI10, model |
| noise of one conversion, an estimate (reported): a lower bound, leaving out the ramp current's own noise and taking cmp_noise as it stands | - | 0.039 LSB | 0.037 LSB | 0.043 LSB | CI10, model |
| DRC, LVS of the four drawn leaves (core, out, amp, cmp configurations) | clean, match | clean, match |  |  | CI10 |

## Power-down

From CI2 (`bash .ci/run` on a clean clone of commit 91d8abe, 2026-12-25; core array
extracted, other leaves schematic), benches pd and wake (benches/pd.sp, benches/wake.sp):

| figure | limit | tt | ss_cold | ff_hot | ss_cold_hv | ff_hot_lv | ss_cold_lv_rclow | ff_hot_lv_rchigh |
|---|---|---|---|---|---|---|---|---|
| idd_pd: VDD current, EN low, mean of the last 50 us of 200 us (uA) | at most 1 (0.1 at tt) | 0.0044 | 0.0042 | 0.0066 | 0.0043 | 0.0065 | 0.0040 | 0.0067 |
| VREF while off (mV) | - | 7.2 | 12.5 | 5.1 | 6.3 | 9.4 | 3.2 | 17.0 |
| wake_core_us: EN's rise to VREF within 0.3 mV | - | 61.5 | 99.9 | 45.1 | 57.6 | 78.4 | 89.0 | 77.4 |
| wake_vgf_us: EN's rise to VGF within 0.3 mV | - | 102.3 | 148.9 | 83.3 | 96.0 | 119.6 | 116.0 | 137.6 |
| wake_time: EN's rise to ready (WAKE_CYCLES x 20 ns) | at most 200 us | 200 | 200 | 200 | 200 | 200 | 200 | 200 |
| wake_slope: first ramp after ready against a settled one | within +-0.4 % | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| wake_vref_shift: VREF after the wake against the EN-high operating point (mV) | within +-0.3 | -0.0005 | -0.0005 | -0.0001 | -0.0003 | 0.0000 | 0.0003 | 0.0004 |

The off current falls as the core's capacitors empty: at ss_cold, the mean over 5..15 us
after EN falls is 3.1 uA and over 15..35 us 0.31 uA (about 0.14 nC over 200 us, against about
14 nC a wake draws); from a transient of the reviewer's (docs/review.md, V2), not a CI row. The
wake is serial: the core starts (its start-up fires on EN's rise, as after a supply ramp),
then the output units' gate line VGF settles through the ripple filter (R_F C_F, 7..9 us).
The 100 us target of the plan (a wake-only bypass of R_F and a faster core start) is not
built: ready comes 200 us after EN's rise, 51 us after the slowest settling (VGF at ss_cold).

The wake at the three corners (wake bench, CI2; VREF and VGF against their settled values,
from EN's rise; the first ramp starts at the dotted line):

![wake](plots/wake.png)

One clocked wake at tt (CK, `make wake-clocked`: the controller in Verilator through d_cosim,
its default WAKE_CYCLES, enable rising at 1 us, start held high from then so that every
start before ready is ignored; 2026-12-25, netlists of 91d8abe, core array extracted): ready
200 us after en, the first conversion of 0.4 V at code 32 gives 129, the settled conversion
of the same run 129 (row within 1: met). 35.8 CPU minutes. An earlier run of the same deck
with 200 ns steps read 131 against 129, a step-size artefact (docs/notes.md).

## Figures at the crossings (CI10, extracted)

At the crossings the project runs the conversion, the ramp, the three loops and the start-up
(signoff/crossings.toml, its own rows); the specification's other rows are judged at the three
corners above only. The comparator's bench also ran there once (schematic; README).

| row | limit | ss_cold_hv | ff_hot_lv | ss_cold_lv_rclow | ff_hot_lv_rchigh |
|---|---|---|---|---|---|
| slope_reach: code-32 slope (V/us) | 0.1254..0.2094 | 0.1449 | 0.1505 | 0.1622 | 0.1349 |
| code_mid_crossings: 0.4 V after trim | 120..136 | 127 | 128 | 127 | 129 |
| span_crossings | 124..132 | 126 | 128 | 127 | 128 |
| pm_amp_crossings (deg) | at least 45 | 59.8 | 61.2 | 58.1 | 62.3 |
| pm_core_crossings (deg) | at least 45 | 61.2 | 62.8 | 59.6 | 64.6 |
| pm_core2_crossings (deg) | at least 45 | 57.2 | 54.0 | 59.3 | 53.6 |
| startup_vref_crossings | within 1 % | 3e-05 % | 1e-05 % | 3e-05 % | 4e-05 % |
| startup_time_crossings: VREF's settling, not a readiness time | at most 100 us | 37.3 us | 61.6 us | 75.2 us | 61.1 us |
| psrr_min_crossings: lowest rejection, 10 Hz..1 MHz | at least 40 dB | 38.4 dB | 35.3 dB | 34.6 dB | 36.5 dB |
| idd_pd_crossings: VDD current, EN low | at most 1 uA | 0.0046 uA | 0.0067 uA | 0.0043 uA | 0.0069 uA |
| wake_slope_crossings | within 0.4 % | -0.000 % | -0.000 % | -0.000 % | -0.000 % |
| wake_vref_shift_crossings | within 0.3 mV | -0.0003 mV | 0.0000 mV | 0.0003 mV | 0.0004 mV |
| trim code found at 27 C, 1.8 V | - | 43 | 37 | 28 | 52 |

## The error model

model/lakra.py gives each error of the conversion one function, in the manner of the
switched-current reference's error equations; benches/model.py fits its parameters from block
runs at the corner and compares its mid-scale code with the transistors'. The conversion:

    t_x  = d_rst + t_ramp(vin + v_os(vin)) + t_d(vin)
    code = floor(t_x / T_clk), 0..255
    C_R dv/dt = I_R(v) = m I_ZTC (94 + code) / 100 (1 - lam v),  v(0) = v_ped

plus the ramp's measured bend (shape only), the trim's choice at 27 C, 1.8 V, the slope's
drift from I_ZTC(T, V), and a noise estimate. Parameters and results at each corner (CI10,
model; the parameters come from the corner's extracted block runs: the core alone, the channel with
RAMP held, the comparator alone, the ramp's transient, the controller's conversion):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I_ZTC at the corner (nA; core alone) | 2032.7 | 1994.3 | 2090.0 |
| capacitance on RAMP (pF; .ac with RAMP held) | 17.36 | 19.36 | 15.48 |
| mirror ratio error m - 1 (%) | +0.017 | +0.018 | +0.014 |
| lam, the current's fall per volt of RAMP (/V) | 3.9e-04 | 4.6e-04 | 3.2e-04 |
| pedestal v_ped (mV) | -0.14 | +0.10 | -0.36 |
| comparator static offset at 0.4 V (mV) | 0.219 | 0.259 | 0.205 |
| comparator delay at 0.4 V (ns) | 15.04 | 15.31 | 14.94 |
| RST's delay from its clock edge, d_rst (ns) | 2.15 | 2.15 | 2.15 |
| code-32 slope (V/us) | 0.1475 | 0.1298 | 0.1702 |
| code of 0.4 V at code 32: model / transistors | 136 / 136 | 154 / 155 | 118 / 118 |
| model_agreement (LSB) | 0 | 1 | 0 |
| trip time, model minus transistors (LSB) | -0.25 | -0.26 | -0.36 |
| trim code at 27 C, 1.8 V: model / conv bench | 39 / 40 | 58 / 59 | 22 / 23 |
| trimmed slope's drift over 0..85 C x 1.62..1.98 V from I_ZTC (%) | 0.66 | 0.72 | 0.60 |
| INL over 256 codes at the trim code (LSB) | 0.089 | 0.095 | 0.112 |
| noise of one conversion, an estimate, a lower bound (LSB rms) | 0.039 | 0.037 | 0.043 |

The model's drift (I_ZTC alone) sits near the trim bench's, which measures the whole channel:
0.65 / 0.70 / 0.66 % (CI10). The model's trip time runs 0.25 to 0.36 LSB early against the
transistors' at every corner (CI10); at ss_cold that moves the code of 0.4 V by one (154
against 155, within the row's 1 LSB); it was 0.12 to 0.28 LSB with only the core's array drawn
(M3).

The noise figure is **an estimate and a lower bound**: the comparator's .noise at its trip
point, C_R's kT/C and the output units' gate-line kT/C, added in quadrature (ngspice's
transient devices are noiseless and it has no periodic noise analysis). It leaves out the ramp
current's own noise, the noise of the core, the amplifier and the mirror that the ramp
integrates over the conversion. Its comparator term is itself low: cmp_noise divides the noise
at CMP by the whole chain's gain at balance, where the last stages set a band far narrower than
that of the preamplifiers, which a moving ramp passes through.

![model transfer and INL](plots/model_transfer.png)

## Curves

I(M4) against temperature at the three corners and three supplies (coretemp, P1):

![I(M4) against temperature and supply](plots/core_temp_vdd.png)

The trimmed slope against temperature at the three corners and three supplies (trim, P1):

![trimmed slope](plots/trim_slope.png)

The trim: the ramp's slope against code, and each step between neighbouring codes as a share
of the centre slope (trimdac, CI10; dots: the codes measured, the rest superposed):

![trim DAC](plots/trim_dac.png)

VREF's supply rejection against frequency (psrr, P1). The specification's rows are at 10 kHz
(at least 40 dB: 50.8 / 47.8 / 52.2 dB) and 1 MHz (stretch, 25 dB). Between them the rejection
dips to 37.8 / 36.7 / 38.0 dB near 63 kHz at tt / ss_cold / ff_hot, near the core's loops'
crossovers; no row judges it there. At 10 MHz it is 42.5 / 34.6 / 44.5 dB.

![VREF supply rejection](plots/psrr.png)

The start-up from a 1 ms supply ramp (startup, P1). During the ramp VREF comes within 1 % of its
settled value once VDD passes 1.52 / 1.31 / 1.46 V at tt / ss_cold / ff_hot, and overshoots by
about 1.2 % (tt) and 1.6 % (ff_hot) on the way up before it settles.

![start-up](plots/startup.png)

## Layout

Four leaves are drawn (Magic batch scripts in layout/, the kit's device generators, explicit
coordinates); DRC clean and LVS match in each leaf's own configuration (CI10). Areas from
signoff's LVS check:

| leaf | size (um) | area (um2) |
|---|---|---|
| lakra_core_array (the core's matched devices) | 86.6 x 331.7 | 28,707 |
| lakra_out (output stage) | 164.3 x 97.8 | 16,056 |
| lakra_amp (amplifier) | 159.3 x 99.9 | 15,914 |
| lakra_cmp (comparator) | 62.1 x 148.8 | 9,237 |
| drawn so far | | 69,914 |

The core's array; the output stage and the amplifier without metal3 and metal4 (their MIM
tiles cover the devices); the comparator:

![layout of lakra_core_array](plots/core_layout.png)
![layout of lakra_out](plots/out_layout.png)
![layout of lakra_amp](plots/amp_layout.png)
![layout of lakra_cmp](plots/cmp_layout.png)

## What is not covered

- The core's TIA and bias leaves (lakra_core_tia, lakra_core_bias) are simulated from their
  schematics; the leaves are not yet joined into one drawn macro, so the wiring between them
  is the channel's wire-load estimates (spice/lakra.spice).
- The trim's rows judge the slope at all 64 codes, of which the trimdac bench measures 12 (code
  0, each bit alone, each pair of neighbouring bits) and code 63 as a check; the others come
  from its superposition. Full scans of all 64 codes (SC, outside CI) checked it at the three
  corners.
- MIM capacitance: Magic's rules add about 4.4 % to every MIM tile (docs/review.md, D4); the
  extracted figures carry it.
- Mismatch: 30 samples in CI (slope, comparator offset) and 200 outside it (slope, S200,
  schematic); the model bench runs at nominal devices only.
- Antenna and density rules are not run on the drawn leaves.
- CI's CPU time is over its aim (signoff/pending).
