#!/usr/bin/env python3
"""Types out spice/lakra_out.spice, the Lakra output stage.

This script is the hand-written source of lakra_out; the .spice file is its output.
Run from the project root:  python3 spice/gen_lakra_out.py  (writes spice/lakra_out.spice)

The block: a PMOS cascode mirror whose source devices share the gate line VG (driven by
lakra_amp, which holds IZ at VHOLD), a 94 + 6-bit binary steered trim DAC,
the ramp capacitor C_R and its reset switch.

    I_RAMP = I_unit * (94 + code),  I_unit = I_ZTC / N_IN,  code = T5..T0

Every unit (input, base and trim alike) is the same two devices, each its own instance:
    MS  source   pfet_01v8      gate VG,   source VDD          (sets the unit current)
    MC  cascode  pfet_01v8_lvt  gate VCAS                      (output impedance, headroom)
Input units' cascodes end on IZ, base units' on RAMP. The cascodes of one trim group end
on the group's node, which one pair of switches steers:
    MA  switch   pfet_01v8_lvt  to RAMP when the group's T bit is high
    MB  switch   pfet_01v8_lvt  to the dump node, which is VSS, when it is low
A unit never switches off: its T bit only steers it. One switch pair a group, not a
unit: the channel's transients run through this block, and 402 fewer devices halve the
simulation time. The switch of a group passes at most 32 x 20 nA with a gate at 0 V, so
its drop is millivolts across a cascode: the unit currents do not see it.
Reasons for each size sit beside its parameter below; figures are from the runs recorded
in docs/notes.md.

Ports: VDD VSS; EN (1.8 V CMOS, high on, low off; no device of this block uses it, see the off
state below); IZ (the input units' drains, M4's drain in the core); VG (in: the gate line from
lakra_amp); RST (high shorts C_R); T0..T5 (trim code, static); RAMP (top of C_R).

Off state (EN low). The block needs no switch of its own: every device whose source sits on a
rail has its gate driven off by a neighbour. lakra_amp pulls VG to VDD, so the input and bias
units sit at V_SG = 0, and VGF follows VG to VDD through R_F (C_F is referred to VDD, so once
charged it holds VGF at VDD and draws nothing): the base and trim units are off. The cascode
bias then gets no current: MNB1 and MPD are diodes and settle at the (off) bias units' leakage,
so MNB2 and MPD carry only that. The trim and reset inverters have static CMOS inputs (T0..T5
from the controller's registers, RST held high by the controller while EN is low), and RST high
keeps C_R shorted by MRST, so RAMP sits at VSS. When EN rises, VGF settles from VDD through
R_F (tau R_F C_F, about 7..9 us); the wake's budget counts it (architecture, "Power-down").
"""
import os
import sys

# ---------------------------------------------------------------- sizes and reasons
# Source device (the matched one). pfet_01v8, not _lvt: the LVT matching constant is
# 10.9 mV*um against 5.86 mV*um for pfet_01v8 (kit models_global, "Matching constants"),
# and at 20 nA a pfet_01v8 of L = 5 um needs V_SG = 0.86 (ff, 85 C) .. 1.00 V (ss, 0 C),
# so VG sits 0.55..1.1 V at every corner (the amplifier's diode MD takes the same V_SG).
# W at the kit minimum and L = 5 um: VG carries about 262 such gates, and the gate
# capacitance (about 9 fF each in saturation) must stay near 2.5 pF for the amplifier;
# (behind the filter R_F only the 102 input and bias gates load VG: the VG pole, lakra_amp);
# a longer L (deeper strong inversion) would cost 2.2 fF/um of L per unit on VG. At 20 nA
# this device runs at gm/Id about 15 /V (vdsat about 0.09 V): moderate-to-strong
# inversion; sigma(Vth) = 5.86 mV / sqrt(2.1 um2) = 4.0 mV, so 6% per unit, and with 100
# input and 126 output units (code 32) the mirror ratio's sigma is about 0.8%.
SRC = dict(model="sky130_fd_pr__pfet_01v8", w=0.42, l=5.0)
# Cascode: pfet_01v8_lvt (V_SG about 0.2..0.55 V at 20 nA), wide and short for a small
# V_SG so VCAS = VDD - V_SD(source) - V_SG(cascode) leaves room for RAMP up to 0.85 V at
# ss, 0 C, 1.62 V; L = 2 um keeps its own r_o and gm*r_o high (unit r_out >> 10 Gohm).
CAS = dict(model="sky130_fd_pr__pfet_01v8_lvt", w=0.84, l=2.0)
# Steering switches: pfet_01v8_lvt at its minimum size, gate at 0 V (on) or VDD (off).
# On at RAMP = 0 it works saturated and holds the cascode drain at its V_SG (0.3..0.75 V);
# at RAMP = 0.85 V it is in triode and drops a few mV at 20 nA. Off, its gate is 0.7 V or
# more above its source, so it leaks nothing measurable even at ff, 85 C.
SW = dict(model="sky130_fd_pr__pfet_01v8_lvt", w=0.42, l=0.35)
# Cascode bias: N_BIAS source units (gate VG, so the bias tracks I_ZTC) feed an NMOS diode
# MNB1; MNB2 copies the current and draws it out of the PMOS diodes MPD (pfet_01v8_lvt,
# long and narrow so their V_SG is the cascode's V_SG plus a source-device headroom of
# about 0.25 V, tracking the cascode's threshold over process and temperature):
#   VCAS = VDD - V_SG(MPD)
N_BIAS = 2
# Dump node: VSS itself. A steered-off unit's MB switch then works saturated and holds
# that unit's cascode drain at the switch's V_SG (0.3..0.75 V), where the units on RAMP
# sit for RAMP below about 0.5 V: the off units' cascodes stay saturated, and a bit flip
# moves no cascode far from its operating point.
DUMP = "VSS"
NB = dict(model="sky130_fd_pr__nfet_01v8", w=0.42, l=4.0)
PD = dict(model="sky130_fd_pr__pfet_01v8_lvt", w=0.42, l=20.0)
N_PD = 1            # MPD diodes in parallel (each its own instance), one unit current each
# Trim DAC: B = 94 base units (the window 93.5 < B <= 94.5 of the architecture's "Trim"
# paragraph and design review R6), binary groups 1..32 units.
N_BASE = 94
BITS = 6
# Mirror input: N_IN units, so I_unit = I_ZTC / N_IN = 2.0 uA / 100 = 20 nA at tt and the
# ratio is a unit count: I_RAMP(code) = I_ZTC * (94 + code) / 100.
N_IN = 100
# Ramp capacitor: N_CAP cap_mim_m3_1 tiles (the kit's generator draws at most 30 x 30 um),
# C = 2.0 fF/um2 * (w + 0.15) (l + 0.15) each. Chosen so the code-32 slope is about 2%
# below 0.15625 V/us at tt (the ramp bench reads 0.153 V/us; see the notes).
N_CAP = 9
CAP = dict(model="sky130_fd_pr__cap_mim_m3_1", w=30.0, l=29.9)
# Reset switch: nfet_01v8 across C_R, R_on about 0.2 kohm at 1.62 V, so RAMP stays under
# 1 mV with up to 3.8 uA of ramp current flowing into it while RST is high; its channel
# charge (about 10 fC) is small against C_R (16 pF). Driven from RST through two
# inverters so RST high shorts C_R (design review R11).
RSTSW = dict(model="sky130_fd_pr__nfet_01v8", w=6.0, l=0.35)
# Gate-line filter on the output units' gates. First cut: the amplifier held VG against VSS
# above its loop's crossover, so 20 mV of 1 MHz VDD ripple moved every source device's V_SG by
# nearly 20 mV (a 30% current ripple on RAMP; ripple bench 3.6 LSB, row ripple_mid at most 1).
# The output units (base and trim) take their gates from VGF, a low-pass of VG referred to
# VDD: R_F from VG to VGF and C_F from VGF to VDD. At DC no current flows in R_F, so VGF = VG
# and the mirror ratio is untouched; above the corner VGF follows VDD. The input units (the
# amplifier's loop) and the cascode bias stay on VG.
# Since the amplifier's output is a diode on VDD, VG itself follows VDD (loopamp: the input
# units' V_SG carries -25..-37 dB of the supply at 1 MHz), and VGF -36..-38 dB. The filter is
# kept for what VG still carries and the output units must not: the amplifier's own noise and
# the core's residual ripple within the loop's band (0.36..0.72 MHz), which VGF cuts to 23 kHz
# (the ramp integrates the output units' current, so their gate noise is the slope's); and the
# kicks of RST and the trim switches through the output cascodes, which C_F holds, so that VG, a
# 11..20 kohm node now, and the loop's input units get them only through R_F. Seen from VG: R_F in
# series with C_F to VDD: at the crossover 1.6 uS against gm(MD) 50..87 uS, no loop phase.
# R_F = 8 x 80 um res_high_po_0p35 (~640 kohm); C_F = 5 cap_mim_m3_1 30 x 30 um tiles
# (~9.2 pF) plus the output units' own gate capacitance (~1.4 pF, mostly to VDD): corner
# ~23 kHz, so about 1/40 of VG's ripple at 1 MHz; kT/C on VGF ~20 uV rms (0.03% of I_RAMP).
RF = dict(model="sky130_fd_pr__res_high_po_0p35", l=80.0, n=8)
CF = dict(model="sky130_fd_pr__cap_mim_m3_1", w=30.0, l=30.0, n=5)
# Logic inverters for T0..T5 and RST: static, small.
INVN = dict(model="sky130_fd_pr__nfet_01v8", w=0.42, l=0.35)
INVP = dict(model="sky130_fd_pr__pfet_01v8", w=0.84, l=0.35)
# Wire load estimates (removed when the block is drawn): VG runs past every unit gate,
# RAMP past 94 cascode and 6 switch drains and the cap array, VCAS past 262 cascode gates.
WIRES = [("VG", "VSS", "80f"), ("VGF", "VSS", "130f"), ("RAMP", "VSS", "150f"),
         ("VCAS", "VSS", "100f"), ("IZ", "VSS", "20f")]


def mos(name, d, g, s, b, dev):
    w, l = dev["w"], dev["l"]
    a = w * 0.29
    p = 2 * (w + 0.29)
    return (f"X{name} {d} {g} {s} {b} {dev['model']} w={w:g} l={l:g} "
            f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")


def unit(tag, drain, gate="VG"):
    """One unit: source (gate on gate) and cascode, the cascode's drain on drain."""
    s = f"s_{tag}"
    return [mos(f"MS_{tag}", s, gate, "VDD", "VDD", SRC),
            mos(f"MC_{tag}", drain, "VCAS", s, "VDD", CAS)]


def inverter(name, out, inp):
    return [mos(f"MN_{name}", out, inp, "VSS", "VSS", INVN),
            mos(f"MP_{name}", out, inp, "VDD", "VDD", INVP)]


def netlist():
    L = []
    L.append("* lakra_out: Lakra output stage (PMOS cascode mirror, 94 + 6-bit steered trim DAC,")
    L.append("* ramp capacitor C_R, reset switch).")
    L.append("* GENERATED by spice/gen_lakra_out.py -- do not edit; the script is the source and")
    L.append("* carries the reasons for every size.")
    L.append("*")
    L.append("* Ports: VDD VSS; EN: 1.8 V CMOS, high on, low off (unused inside: with EN low lakra_amp")
    L.append("* pulls VG to VDD and the controller holds RST high, which turns this block off, see the")
    L.append("* script's docstring); IZ: the mirror input branch delivers I_ZTC into IZ (core's M4 sinks it);")
    L.append("* VG: gate line of the input and bias units, driven by lakra_amp (IZ up -> VG up); the")
    L.append("* output units' gates are on VGF, VG through a low-pass referred to VDD (ripple filter);")
    L.append("* RST: high shorts C_R; T0..T5: trim code (T high steers the group to RAMP);")
    L.append("* RAMP: top of C_R.  I_RAMP = I_ZTC * (94 + code) / %d." % N_IN)
    L.append("* Units: %d input, %d base, %d trim (groups 1,2,4,8,16,32), %d bias; every unit its own"
             % (N_IN, N_BASE, 2 ** BITS - 1, N_BIAS))
    L.append("* instances. Source %s W=%g L=%g; cascode %s W=%g L=%g;"
             % (SRC["model"], SRC["w"], SRC["l"], CAS["model"], CAS["w"], CAS["l"]))
    L.append("* switches %s W=%g L=%g. C_R = %d x cap_mim_m3_1 %g x %g um."
             % (SW["model"], SW["w"], SW["l"], N_CAP, CAP["w"], CAP["l"]))
    L.append("")
    L.append(".subckt lakra_out VDD VSS EN IZ VG RST T0 T1 T2 T3 T4 T5 RAMP")
    L.append("")
    L.append("* ---- trim pins: TB = not T (gates the switches to RAMP), TP = T (gates the switches")
    L.append("* to DUMP); static CMOS inverters")
    for b in range(BITS):
        L += inverter(f"T{b}A", f"TB{b}", f"T{b}")
        L += inverter(f"T{b}B", f"TP{b}", f"TB{b}")
    L.append("")
    L.append("* ---- reset: RST -> RSTB -> RSTP, two inverters, so RST high turns MRST on (review R11)")
    L += inverter("RSTA", "RSTB", "RST")
    L += inverter("RSTB", "RSTP", "RSTB")
    L.append("* reset switch across C_R")
    L.append(mos("MRST", "RAMP", "RSTP", "VSS", "VSS", RSTSW))
    L.append("")
    L.append("* ---- ramp capacitor C_R: %d tiles, RAMP (c0, top plate) to VSS (c1)" % N_CAP)
    for k in range(N_CAP):
        L.append(f"XCR{k} RAMP VSS {CAP['model']} w={CAP['w']:g} l={CAP['l']:g}")
    L.append("")
    L.append("* ---- cascode bias: VCAS = VDD - V_SG(MPD); the current comes from %d source units" % N_BIAS)
    L.append("* (gate VG: tracks I_ZTC) through the NMOS mirror MNB1 -> MNB2")
    for k in range(N_BIAS):
        L.append(mos(f"MS_b{k}", "NB", "VG", "VDD", "VDD", SRC))
    L.append(mos("MNB1", "NB", "NB", "VSS", "VSS", NB))
    L.append(mos("MNB2", "VCAS", "NB", "VSS", "VSS", NB))
    for k in range(N_PD):
        L.append(mos(f"MPD{k}", "VCAS", "VCAS", "VDD", "VDD", PD))
    L.append("")
    L.append("* ---- ripple filter: the output units' gate line VGF = VG low-passed against VDD")
    nodes = ["VG"] + [f"RF_{k}" for k in range(1, RF["n"])] + ["VGF"]
    for k in range(RF["n"]):
        L.append(f"XRF{k} {nodes[k]} {nodes[k + 1]} VSS {RF['model']} l={RF['l']:g}")
    for k in range(CF["n"]):
        L.append(f"XCF{k} VGF VDD {CF['model']} w={CF['w']:g} l={CF['l']:g}")
    L.append("")
    L.append("* ---- mirror input branch: %d units into IZ" % N_IN)
    for i in range(N_IN):
        L += unit(f"i{i}", "IZ")
    L.append("")
    L.append("* ---- base units: %d, always to RAMP" % N_BASE)
    for i in range(N_BASE):
        L += unit(f"o{i}", "RAMP", "VGF")
    for b in range(BITS):
        L.append("")
        L.append(f"* ---- trim group {b}: {2 ** b} unit(s) on node G{b}, steered to RAMP when T{b} is high,")
        L.append(f"* else to DUMP")
        for i in range(2 ** b):
            L += unit(f"t{b}_{i}", f"G{b}", "VGF")
        L.append(mos(f"MA_{b}", "RAMP", f"TB{b}", f"G{b}", "VDD", SW))
        L.append(mos(f"MB_{b}", DUMP, f"TP{b}", f"G{b}", "VDD", SW))
    L.append("")
    L.append("* ---- wire load estimates")
    for i, (a, b, c) in enumerate(WIRES):
        L.append(f"CW{i} {a} {b} {c} $ wire load estimate")
    L.append("")
    L.append(".ends lakra_out")
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(here, "lakra_out.spice")
    with open(out, "w") as f:
        f.write(netlist())
