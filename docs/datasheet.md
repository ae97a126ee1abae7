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
- **extracted**: the reference core's matched array (lakra_core_array) is extracted from its
  drawn layout, and every other leaf is simulated from its schematic;
- **schematic**: every leaf is simulated from its schematic;
- **model**: the error model (model/lakra.py) is evaluated with parameters that its bench
  fitted at the corner.

The runs, all of 2026-12-24:

| run | command | commit | source |
|---|---|---|---|
| F1 | `signoff run signoff/lakra.toml` | aaa5610 | extracted |
| X1 | `signoff run signoff/crossings.toml` | aaa5610 | extracted |
| K1 | `signoff run signoff/core.toml` | aaa5610 | extracted (the array alone, with the core's other leaves) |
| S200 | `make sigma200` (200 mismatch samples at tt) | aaa5610 | schematic |
| M3 | `signoff sim signoff/lakra.toml model --corner tt,ss_cold,ff_hot` | 6bb815b | **model**, fitted on extracted block runs; its agreement is the model against the extracted channel |
| C2 | `bash .ci/run` on a clean clone (every configuration, SIGNOFF PASS); it made every figure of F1, X1, K1 and M3 again, equal | 945c6fe | as F1, X1, K1, M3 |
| P1 | `signoff sim signoff/lakra.toml BENCH --corner tt,ss_cold,ff_hot` for the curves below (coretemp, trim, psrr, startup; trimdac) | bab76d0 (trimdac: 1546c02, same sources) | extracted |

Corners (the specification's): **tt** 1.8 V, 27 C, typical devices; **ss_cold** slow devices,
1.62 V, 0 C, resistors and capacitors high; **ff_hot** fast devices, 1.98 V, 85 C, resistors
and capacitors low. Crossings (the project's own): **ss_cold_hv** ss, 0 C, 1.98 V;
**ff_hot_lv** ff, 85 C, 1.62 V; **ss_cold_lv_rclow** ss, 0 C, 1.62 V, resistors and capacitors
low; **ff_hot_lv_rchigh** ff, 85 C, 1.62 V, resistors and capacitors high.

## Pins

The analog channel (spice/lakra.spice, subcircuit lakra):

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; 69 uA at tt (F1) |
| EN | input | 1.8 V CMOS from lakra_ctrl's en: high on; low turns every branch off (power-down, below) |
| VIN | input | the voltage converted, 0 to 0.8 V; drive it from at most 1 kohm (the benches' source) |
| RST | input | high: the ramp capacitor is shorted; its fall starts a ramp (from lakra_ctrl's ramp_rst) |
| T0..T5 | input, static | trim code, 0 to 63; 32 is untrimmed; code c gives a ramp current of I_ZTC (94 + c) / 100 |
| CMP | output | rises when RAMP passes VIN (to lakra_ctrl's cmp) |
| VREF | output | the core's reference voltage, M4's gate (0.85 to 0.88 V); observation only |
| RAMP | output | the ramp, top of C_R; observation only |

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

Trim once, at 27 C and 1.8 V: choose the code whose slope is nearest 0.15625 V/us (the
trimmed ramp crosses 0.8 V at 5.12 us). The trim bench's search and the model's choice agree
within one code (below). The code range covers +-25 % of the untrimmed slope in steps under
0.8 %.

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

Start-up: the core starts by itself from a supply ramp of 1 us to 1 ms; allow 100 us after the
supply settles before the first conversion (longest start-up over corners and crossings:
79.5 us, F1).

## Figures at the corners

Every row of the specification, then the project's own rows (F1 unless named; extracted
unless named).

| row | limit | tt | ss_cold | ff_hot | run, source |
|---|---|---|---|---|---|
| slope_untrimmed: code-32 slope (V/us) | 0.125..0.1875 | 0.1546 | 0.1354 | 0.1793 | F1 |
| slope_trimmed_drift: 0..85 C x 1.62..1.98 V | at most 2 % | 0.64 % | 0.68 % | 0.67 % | F1 |
| slope_sigma: 30 mismatch samples, before trim | at most 3 % | 1.43 % | | | F1 |
| slope sigma: 200 samples (design budget) | at most 2 % | 1.49 % | | | S200, schematic |
| code_mid_tt: 0.4 V after trim | 124..132 | 128 | | | F1 |
| code_mid_corners | 120..136 | 128 | 127 | 128 | F1 |
| span_tt: code(0.6 V) - code(0.2 V) | 126..130 | 128 | | | F1 |
| span_corners | 124..132 | 128 | 127 | 128 | F1 |
| ripple_mid: 20 mV at 1 MHz on VDD through 1 ohm | at most 1 LSB | 0.129 | 0.080 | 0.066 | F1 |
| supply_current | at most 140 uA | 69.0 uA | | | F1 |
| psrr_10k: VREF's supply rejection at 10 kHz | at least 40 dB | 50.8 dB | 47.8 dB | 52.2 dB | F1 |
| psrr_1m (stretch) | at least 25 dB | 55.5 dB | 43.1 dB | 55.1 dB | F1 |
| pm_core: the core's TIA loop | at least 45 deg | 61.5 | 63.4 | 60.4 | F1 |
| pm_amp: the amplifier's loop | at least 45 deg | 63.4 | 64.1 | 61.0 | F1 |
| startup_vref: slow (1 ms) against fast start | within 1 % | 5e-5 % | 5e-5 % | 5e-5 % | F1 |
| startup_time | at most 100 us | 45.7 us | 79.5 us | 37.9 us | F1 |
| trim_range | at least 25 % | 25.099 % | 25.097 % | 25.100 % | F1 |
| trim_step (largest) | at most 0.8 % | 0.797 % | 0.797 % | 0.797 % | F1 |
| trim_step_positive (smallest) | at least 0 | 0.796 % | 0.796 % | 0.796 % | F1 |
| cmp_offset: trip error at 0.15625 V/us, delay included (reported) | - | 1.42 mV | 1.48 mV | 1.42 mV | F1 |
| cmp_offset_sigma, 30 samples (reported) | - | 2.86 mV | | | F1 |
| cmp_noise: **an estimate** from .noise at the trip point (reported) | - | 52.2 uV | 37.6 uV | 72.2 uV | F1 |
| model_agreement: model's code of 0.4 V at code 32 against the transistors' | at most 1 LSB | 0 | 1 | 1 | M3, model against extracted |
| inl: over 256 codes at the trim code (stretch) | at most 0.5 LSB | 0.063 | 0.053 | 0.125 | M3, model |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | F1 (digital simulation) |
| flow_setup, flow_hold (slow and fast cell corners, 5 % derate) | at least 0 | 13.57 ns, 0.087 ns | | | F1 (flow) |
| flow_violations | 0 | 0 | | | F1 (flow) |
| own: code_zero (0 V) | at most 8 | 0 | 0 | 0 | F1 |
| own: code_top (0.78 V) | 241.6..257.6 | 250 | 248 | 249 | F1 |
| own: psrr_dc, VREF over 1.62..1.98 V | at least 51 dB | 58.4 dB | 57.0 dB | 56.6 dB | F1 |
| own: pm_core2, the core's second loop | at least 45 deg | 54.7 | 56.5 | 54.6 | F1 |
| own: ripple_at_trim | within 3 % | -0.25 % | +0.43 % | +0.22 % | F1 |
| own: inl_model, the model's INL held as a bar | at most 0.5 LSB | 0.063 | 0.053 | 0.125 | M3, model |
| own: psrr_10k_core, the drawn array with the core's leaves | at least 40 dB | 50.8 dB | 47.8 dB | 52.2 dB | K1 |
| own: DRC, LVS of the drawn array | clean, match | clean, match | | | K1 |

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

## Figures at the crossings (X1, extracted)

At the crossings the project runs the conversion, the ramp, the three loops and the start-up
(signoff/crossings.toml, its own rows); the specification's other rows are judged at the three
corners above only. The comparator's bench also ran there once (schematic; README).

| row | limit | ss_cold_hv | ff_hot_lv | ss_cold_lv_rclow | ff_hot_lv_rchigh |
|---|---|---|---|---|---|
| code-32 slope inside the trim's reach (V/us) | 0.1254..0.2094 | 0.1524 | 0.1583 | 0.1718 | 0.1411 |
| 0.4 V after trim | 120..136 | 127 | 128 | 127 | 128 |
| span | 124..132 | 127 | 127 | 127 | 128 |
| trim code (27 C, 1.8 V) | - | 36 | 31 | 21 | 46 |
| amplifier's loop (deg) | at least 45 | 62.8 | 63.6 | 60.5 | 65.1 |
| core's TIA loop (deg) | at least 45 | 61.4 | 63.0 | 59.9 | 64.8 |
| core's second loop (deg) | at least 45 | 57.2 | 53.9 | 59.3 | 53.6 |
| start-up, slow against fast | within 1 % | 2e-5 % | 6e-5 % | 5e-5 % | 1e-5 % |
| start-up time | at most 100 us | 37.3 us | 61.5 us | 75.2 us | 59.2 us |

## The error model

model/lakra.py gives each error of the conversion one function, in the manner of the
switched-current reference's error equations; benches/model.py fits its parameters from block
runs at the corner and compares its mid-scale code with the transistors'. The conversion:

    t_x  = d_rst + t_ramp(vin + v_os(vin)) + t_d(vin)
    code = floor(t_x / T_clk), 0..255
    C_R dv/dt = I_R(v) = m I_ZTC (94 + code) / 100 (1 - lam v),  v(0) = v_ped

plus the ramp's measured bend (shape only), the trim's choice at 27 C, 1.8 V, the slope's
drift from I_ZTC(T, V), and a noise estimate. Parameters and results at each corner (M3,
model; the parameters come from the corner's block runs: the core alone, the channel with
RAMP held, the comparator alone, the ramp's transient, the controller's conversion):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I_ZTC at the corner (nA; core alone) | 2032.7 | 1994.3 | 2090.0 |
| capacitance on RAMP (pF; .ac with RAMP held) | 16.52 | 18.51 | 14.64 |
| mirror ratio error m - 1 (%) | +0.010 | +0.008 | +0.010 |
| lam, the current's fall per volt of RAMP (/V) | 3.2e-4 | 3.5e-4 | 2.8e-4 |
| pedestal v_ped (mV) | -0.17 | +0.04 | -0.37 |
| comparator static offset at 0.4 V (mV) | 0.149 | 0.129 | 0.143 |
| comparator delay at 0.4 V (ns) | 7.77 | 8.83 | 7.81 |
| RST's delay from its clock edge, d_rst (ns) | 2.15 | 2.15 | 2.15 |
| code-32 slope (V/us) | 0.1550 | 0.1357 | 0.1799 |
| code of 0.4 V at code 32: model / transistors | 129 / 129 | 147 / 148 | 111 / 112 |
| model_agreement (LSB) | 0 | 1 | 1 |
| trip time, model minus transistors (LSB) | -0.17 | -0.12 | -0.28 |
| trim code at 27 C, 1.8 V: model / conv bench (F1) | 33 / 33 | 51 / 52 | 16 / 16 |
| trimmed slope's drift over 0..85 C x 1.62..1.98 V from I_ZTC (%) | 0.66 | 0.72 | 0.60 |
| INL over 256 codes at the trim code (LSB) | 0.063 | 0.053 | 0.125 |
| noise of one conversion, an estimate (LSB rms) | 0.042 | 0.038 | 0.048 |

The model's drift (I_ZTC alone) sits near the trim bench's, which measures the whole channel:
0.64 / 0.68 / 0.67 % (F1). Where the model and the transistors differ by a code, the trip
times differ by 0.12 and 0.28 LSB: the two codes straddle a clock edge.

The noise figure is **an estimate**: the comparator's .noise at its trip point, C_R's kT/C and
the output units' gate-line kT/C, added in quadrature (ngspice's transient devices are
noiseless and it has no periodic noise analysis).

![model transfer and INL](plots/model_transfer.png)

## Curves

I(M4) against temperature at the three corners and three supplies (coretemp, P1):

![I(M4) against temperature and supply](plots/core_temp_vdd.png)

The trimmed slope against temperature at the three corners and three supplies (trim, P1):

![trimmed slope](plots/trim_slope.png)

The trim DAC's slope against code (trimdac, P1):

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

The drawn reference-core array (layout/lakra_core_array.tcl; 86.6 x 331.7 um, 28,707 um2;
DRC clean, LVS match, K1):

![layout](plots/core_layout.png)

## What is not covered

- The channel's other leaves (amplifier, output stage, comparator, the core's TIA and bias
  leaves) are simulated from their schematics with estimated wire loads; only the core's
  matched array is drawn.
- Mismatch: 30 samples in CI (slope, comparator offset) and 200 outside it (slope, S200); the
  model bench runs at nominal devices only.
- Antenna and density rules are not run on the drawn array.
