#!/usr/bin/env python3
"""Types out spice/lakra_out.spice, the Lakra output stage (the .spice file is its output).
Run from the project root:  python3 spice/gen_lakra_out.py  (writes spice/lakra_out.spice)

A PMOS cascode mirror from the gate line VG (driven by lakra_amp, which holds IZ at VHOLD)
with a 94 + 6-bit binary steered trim DAC, the ramp capacitor C_R and its reset switch:
    I_RAMP = I_ZTC * (94 + code) / 100,  code = T5..T0
Every unit is a source device MS (gate VG or VGF, source VDD) and a cascode MC (gate VCAS),
each its own instance. Input units end on IZ; base and trim units alike end on RAMP. Trim
group b's units share one source node Sb (their source devices' drains, their cascodes'
sources), which the dump switch MB_b pulls to VSS when T_b is low: the group's cascodes are
then off and its units' current flows to VSS; T_b high leaves the group working as base
units into RAMP. No switch sits between a cascode and RAMP, so no group's wiring joins RAMP
with the code. The output units' gates sit on VGF, VG through the ripple filter R_F /
C_F referred to VDD.

Ports: VDD VSS; EN (unused inside); IZ; VG (in, from lakra_amp); RST (high shorts C_R);
T0..T5 (trim code, static); RAMP (top of C_R).

Off state (EN low): lakra_amp pulls VG to VDD, so every source device sits at V_SG = 0 (VGF
follows through R_F) and the cascode bias carries only leakage; the controller holds RST
high, so MRST shorts C_R and RAMP sits at VSS. No switch of its own.

Derivation: Lakra design notes, section lakra_out.
"""
import os
import sys

# ---------------------------------------------------------------- sizes and reasons
# Source device, the matched one: pfet_01v8 (Avt 5.86 against 10.9 mV*um for _lvt); W at the
# kit minimum and L = 5 keep VG's gate load near 2.5 pF while sigma(Vth) is 4 mV a unit.
SRC = dict(model="sky130_fd_pr__pfet_01v8", w=0.42, l=5.0)
# Cascode: _lvt, wide and short for a small V_SG (headroom for RAMP up to 0.85 V at ss, 0 C,
# 1.62 V); L = 2 keeps the unit's output resistance far above 10 Gohm.
CAS = dict(model="sky130_fd_pr__pfet_01v8_lvt", w=0.84, l=2.0)
# Dump switch, one a trim group, from its source node Sb to VSS: an NMOS, held off with V_GS = 0
# (2.6..8.2 pA at 85 C with 1.5 V across, tt ff ss fs sf), where a PMOS would be held off only
# by VDD - Sb, about 0.3 V. On (gate at VDD) it carries at most 32 x 20 nA at a few mV, so Sb
# sits near 0 V and the group's cascodes are off: RAMP, their source now, rises at most about
# 0.12 V above VCAS (0.734 V at ss, 0 C, 1.62 V), far below the LVT threshold. W at the
# minimum; L = 1 keeps it off the short-channel roll-off.
SW = dict(model="sky130_fd_pr__nfet_01v8", w=0.42, l=1.0)
# Cascode bias: N_BIAS source units on VG (the bias tracks I_ZTC) into the NMOS mirror
# MNB1 -> MNB2, which draws it out of the diode MPD: VCAS = VDD - V_SG(MPD).
N_BIAS = 2
NB = dict(model="sky130_fd_pr__nfet_01v8", w=0.42, l=4.0)
# MPD: long and narrow, so V_SG(MPD) is the cascode's V_SG plus ~0.25 V of source headroom.
PD = dict(model="sky130_fd_pr__pfet_01v8_lvt", w=0.42, l=20.0)
N_PD = 1            # MPD diodes in parallel (each its own instance)
# Trim DAC: 94 base units (the window 93.5 < B <= 94.5, design review R6), groups 1..32.
N_BASE = 94
BITS = 6
# Mirror input: 100 units, so I_unit = I_ZTC / 100 (20 nA at tt) and the ratio is a count.
N_IN = 100
# Ramp capacitor: 9 MIM tiles, ~16.3 pF; the code-32 slope about 2 % below 0.15625 V/us at tt.
N_CAP = 9
CAP = dict(model="sky130_fd_pr__cap_mim_m3_1", w=30.0, l=29.9)
# Reset switch: R_on ~0.2 kohm at 1.62 V (RAMP under 1 mV with 3.8 uA flowing in), channel
# charge ~10 fC against 16 pF; RST -> two inverters -> gate (review R11).
RSTSW = dict(model="sky130_fd_pr__nfet_01v8", w=6.0, l=0.35)
# Ripple filter on the output units' gates: R_F ~640 kohm VG -> VGF, C_F ~9.2 pF VGF -> VDD,
# corner ~23 kHz (1/40 of VG's ripple at 1 MHz); no loop phase at the amplifier's crossover.
RF = dict(model="sky130_fd_pr__res_high_po_0p35", l=80.0, n=8)
CF = dict(model="sky130_fd_pr__cap_mim_m3_1", w=30.0, l=30.0, n=5)
# Logic inverters for T0..T5 and RST: static, small.
INVN = dict(model="sky130_fd_pr__nfet_01v8", w=0.42, l=0.35)
INVP = dict(model="sky130_fd_pr__pfet_01v8", w=0.84, l=0.35)


def mos(name, d, g, s, b, dev):
    w, l = dev["w"], dev["l"]
    a = w * 0.29
    p = 2 * (w + 0.29)
    return (f"X{name} {d} {g} {s} {b} {dev['model']} w={w:g} l={l:g} "
            f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")


def unit(tag, drain, gate="VG", s=None):
    """One unit: source (gate on gate) and cascode, the cascode's drain on drain; the node
    between them is the unit's own s_tag, or s (a trim group's shared source node)."""
    s = s or f"s_{tag}"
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
    L.append("* RST: high shorts C_R; T0..T5: trim code (T high: the group feeds RAMP; low: VSS);")
    L.append("* RAMP: top of C_R.  I_RAMP = I_ZTC * (94 + code) / %d." % N_IN)
    L.append("* Units: %d input, %d base, %d trim (groups 1,2,4,8,16,32), %d bias; every unit its own"
             % (N_IN, N_BASE, 2 ** BITS - 1, N_BIAS))
    L.append("* instances. Source %s W=%g L=%g; cascode %s W=%g L=%g;"
             % (SRC["model"], SRC["w"], SRC["l"], CAS["model"], CAS["w"], CAS["l"]))
    L.append("* dump switches %s W=%g L=%g. C_R = %d x cap_mim_m3_1 %g x %g um."
             % (SW["model"], SW["w"], SW["l"], N_CAP, CAP["w"], CAP["l"]))
    L.append("")
    L.append(".subckt lakra_out VDD VSS EN IZ VG RST T0 T1 T2 T3 T4 T5 RAMP")
    L.append("")
    L.append("* ---- trim pins: TB = not T gates the group's dump switch; static CMOS inverters")
    for b in range(BITS):
        L += inverter(f"T{b}A", f"TB{b}", f"T{b}")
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
        L.append(f"* ---- trim group {b}: {2 ** b} unit(s) into RAMP, their source nodes joined on S{b};")
        L.append(f"* T{b} low turns MB_{b} on, which pulls S{b} to VSS and the group's cascodes off")
        for i in range(2 ** b):
            L += unit(f"t{b}_{i}", "RAMP", "VGF", f"S{b}")
        L.append(mos(f"MB_{b}", f"S{b}", f"TB{b}", "VSS", "VSS", SW))
    L.append("")
    L.append(".ends lakra_out")
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(here, "lakra_out.spice")
    with open(out, "w") as f:
        f.write(netlist())
