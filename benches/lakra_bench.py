"""Measurement code of Lakra's command benches (trim, conv, ripple).

One interactive ngspice session a bench (ngspice -p), driven from here: the trim search is
Python, the simulations are ngspice's. Every figure comes from a simulation of the channel in
spice/lakra.spice with the corner's models ($SIGNOFF_HEADER) and the leaf cells
($SIGNOFF_NETLIST). A measurement that fails raises BenchError, and the bench then prints no
figure and exits non-zero.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass, field

NOMINAL_SLOPE = 0.15625      # V/us: 0.8 V full scale in 256 x 20 ns
LSB = 3.125e-3               # V
T_CLK = 20e-9                # s, 50 MHz count clock
TRIM_BITS = 6
TRIM_CODES = 1 << TRIM_BITS
UNTRIMMED_CODE = 32
DAC_BASE = 94                # base units of the trim DAC: I_RAMP = I_unit (94 + code)
DRIFT_TEMPS = (0.0, 27.0, 55.0, 85.0)
DRIFT_VDDS = (1.62, 1.8, 1.98)
TRIM_TEMP, TRIM_VDD = 27.0, 1.8
VREF_WINDOW = (0.45, 1.25)   # V: outside it the core is taken as off
HOLD_ERROR_MAX = 5e-3        # V: |IZ - VHOLD| beyond it, the amplifier has railed
RAIL_MARGIN = 0.2            # V: VG closer than this to a rail, the amplifier has railed
# The amplifier's second-stage input N1 shows a railed amplifier, which VG (a diode's V_SG
# below VDD) no longer can: N1 under N1_MIN leaves the second stage and the diode off; N1
# within N1_TAIL_GAP of the tail node NT leaves the input pair's XM2 out of saturation
N1_MIN = 0.3                 # V
N1_TAIL_GAP = 0.05           # V
RAMP_RESET_MAX = 5e-3        # V: RAMP during RST
# The core's second loop holds the PNP bases VBB at 53..211 mV over the corners; at VBB = 0 it
# has railed (the core then still gives a VREF, about V_EB1 + I_P R3, that the trim would hide)
VBB_WINDOW = (0.02, 0.35)    # V
SENTINEL = -1.2345e30        # a measure that fails leaves this


class BenchError(RuntimeError):
    """The circuit did not do its job, or a measurement or simulation failed."""


# ---------------------------------------------------------------- parsing

_VALUE = re.compile(r"^@v\s+(\S+)\s+(\S+)\s*$")


def parse_values(lines, names):
    """Values printed as '@v NAME NUMBER', each of `names` exactly once, as floats."""
    found = {}
    for line in lines:
        m = _VALUE.match(line.strip())
        if not m:
            continue
        name, text = m.group(1), m.group(2)
        if name in found:
            raise BenchError(f"value {name} printed twice")
        try:
            value = float(text)
        except ValueError as exc:
            raise BenchError(f"value {name} is not a number: {text!r}") from exc
        if not math.isfinite(value):
            raise BenchError(f"value {name} is not finite: {text!r}")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"values missing: {', '.join(missing)}")
    return {n: found[n] for n in names}


_FATAL = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|singular matrix|"
                    r"no such vector|is not available|simulation\(s\) aborted", re.IGNORECASE)
_PROMPT = re.compile(r"^ngspice \d+ -> ")


def fatal_lines(lines):
    """ngspice lines that void a run (its prompt lines, which echo the commands, aside)."""
    return [l for l in lines if not _PROMPT.match(l) and _FATAL.search(l)]


# ---------------------------------------------------------------- the figures

def trim_bits(code):
    """T0..T5 of a trim code, T0 first."""
    if not (isinstance(code, int) and 0 <= code < TRIM_CODES):
        raise BenchError(f"trim code {code!r} outside 0..{TRIM_CODES - 1}")
    return [(code >> i) & 1 for i in range(TRIM_BITS)]


def slope_vus(t_low, t_high, v_low=0.2, v_high=0.6):
    """Ramp slope in V/us from its crossing times (s) of v_low and v_high."""
    if not (t_low > 0 and t_high > t_low):
        raise BenchError(f"ramp crossings out of order or missing: {t_low!r}, {t_high!r}")
    return (v_high - v_low) / (t_high - t_low) / 1e6


def trim_search(measure, target=NOMINAL_SLOPE, start=UNTRIMMED_CODE, base=DAC_BASE):
    """Code whose slope is nearest `target`; slope rises with code (row trim_step_positive).

    The DAC is linear in units, s(c) = u (base + c) (architecture, "Trim"), so the slope at
    `start` predicts the code, c = (base + start) target / s(start) - base, rounded and held
    to 0..63. From there the search walks one code at a time until two adjacent codes
    bracket the target, s(lo) <= target < s(lo + 1), or an end of the range is reached, and
    takes the nearer of the two (the lower on a tie). A linear DAC costs three measurements;
    a non-linear one costs more, never a wrong answer, as long as the slope is monotonic.
    Returns (code, {code: slope}). `measure(code)` returns the slope of one code, or raises.
    """
    slopes = {}

    def s(code):
        if code not in slopes:
            value = measure(code)
            if not (value > 0):
                raise BenchError(f"slope of code {code} is {value!r}")
            slopes[code] = value
        return slopes[code]

    last = TRIM_CODES - 1
    guess = round((base + start) * target / s(start) - base)
    c = min(max(guess, 0), last)
    if s(c) <= target:
        while c < last and s(c + 1) <= target:
            c += 1
        candidates = [c] + ([c + 1] if c < last else [])
    else:
        while c > 0 and s(c - 1) > target:
            c -= 1
        candidates = ([c - 1] if c > 0 else []) + [c]
    best = min(candidates, key=lambda k: (abs(s(k) - target), k))
    return best, dict(slopes)


def drift_pct(slopes, ref=(TRIM_TEMP, TRIM_VDD), temps=DRIFT_TEMPS, vdds=DRIFT_VDDS):
    """Worst |s / s_ref - 1| in %, over every (temp, vdd) point, all of which must be there."""
    points = [(t, v) for t in temps for v in vdds]
    missing = [p for p in points if p not in slopes]
    if missing:
        raise BenchError(f"drift points missing: {missing}")
    if ref not in slopes:
        raise BenchError(f"reference point {ref} missing")
    s_ref = slopes[ref]
    if not s_ref > 0:
        raise BenchError(f"reference slope {s_ref!r}")
    return max(abs(slopes[p] / s_ref - 1.0) for p in points) * 100.0


# ---------------------------------------------------------------- the trim DAC, in slope terms
#
# The rows trim_range and trim_step judge the ramp's slope s(k) at each trim code k. The bench
# measures the current I(k) and the slope at DAC_CODES and gives the other codes by
# superposition. The units' currents add, so I(k) is affine in the bits. The charge that one
# volt of ramp takes, C(k) = I(k) / s(k), is C_R and the drains on RAMP, plus what each group
# that is on brings: its source node S_b follows RAMP by about 1/(g_m r_o) of its cascodes, so
# its capacitance loads the ramp a little. Neighbouring groups' source tracks run side by side
# in the array, and when both are on the coupling between them moves at both ends and loads
# nothing, so C(k) carries a term for each pair of neighbouring bits that are both set. Codes:
# 0, each bit alone, and each pair of neighbouring bits (3, 6, 12, 24, 48). A full scan of all
# 64 codes at tt checks it (trimscan bench), and every run measures code 63 against it.

DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 3, 6, 12, 24, 48)


def superpose(values, n=TRIM_CODES):
    """Every code's value of a quantity made of a term for each set bit and a term for each
    pair of neighbouring set bits, v(k) = v(0) + sum over set bits i of a_i + sum over set
    neighbouring pairs (i, i+1) of p_i, from {code: value} at DAC_CODES:
    a_i = v(2^i) - v(0), p_i = v(3 2^i) - v(2^i) - v(2^(i+1)) + v(0)."""
    missing = [c for c in DAC_CODES if c not in values]
    if missing:
        raise BenchError(f"superposition: codes missing: {missing}")
    for c in DAC_CODES:
        if not math.isfinite(values[c]):
            raise BenchError(f"superposition: code {c} is {values[c]!r}")
    v0 = values[0]
    a = [values[1 << i] - v0 for i in range(TRIM_BITS)]
    p = [values[3 << i] - values[1 << i] - values[2 << i] + v0 for i in range(TRIM_BITS - 1)]
    return [v0 + sum(a[i] for i in range(TRIM_BITS) if (k >> i) & 1)
            + sum(p[i] for i in range(TRIM_BITS - 1) if (k >> i) & 3 == 3)
            for k in range(n)]


def dac_slopes(currents, slopes):
    """s(k) for every code in V/us, with I(k) in A and C(k) = I(k) / s(k) in F, from I(RAMP)
    (A) and the slope (V/us) at DAC_CODES ({code: value} each, all positive): I and C each
    superposed (superpose), s = I / C. Returns (s, I, C), lists over codes 0..63."""
    for name, d in (("current", currents), ("slope", slopes)):
        for c in DAC_CODES:
            if c not in d:
                raise BenchError(f"{name} of code {c} missing")
            if not (math.isfinite(d[c]) and d[c] > 0):
                raise BenchError(f"{name} of code {c} is {d[c]!r}")
    cur = superpose(currents)
    cap = superpose({c: currents[c] / (1e6 * slopes[c]) for c in DAC_CODES})
    return [i / c / 1e6 for i, c in zip(cur, cap)], cur, cap


DAC_TABLE_LINE = re.compile(r"^trimdac code (\S+) slope (\S+) iramp (\S+) cap (\S+) "
                            r"(measured|superposed)( scan \S+)?\s*$")


def dac_table(lines):
    """The trimdac bench's per-code lines "trimdac code K slope S iramp I cap C HOW" (HOW
    measured or superposed), as lists over codes 0..63: (slope V/us, current A, C pF, how).
    Every code exactly once, every value finite and positive; DAC_CODES measured, no other."""
    rows = {}
    for line in lines:
        m = DAC_TABLE_LINE.match(line.strip())
        if not m:
            if line.startswith("trimdac code"):
                raise BenchError(f"garbled line: {line.strip()!r}")
            continue
        try:
            k = int(m.group(1))
            vals = [float(m.group(i)) for i in (2, 3, 4)]
        except ValueError as exc:
            raise BenchError(f"garbled line: {line.strip()!r}") from exc
        if not 0 <= k < TRIM_CODES or k in rows:
            raise BenchError(f"code {k} out of range or given twice")
        if not all(math.isfinite(v) and v > 0 for v in vals):
            raise BenchError(f"code {k}: {vals!r}")
        if (m.group(5) == "measured") != (k in DAC_CODES):
            raise BenchError(f"code {k} {m.group(5)}")
        rows[k] = vals + [m.group(5)]
    missing = [k for k in range(TRIM_CODES) if k not in rows]
    if missing:
        raise BenchError(f"codes missing: {missing}")
    return [rows[k] for k in range(TRIM_CODES)]


def dac_figures(s):
    """Trim figures from a value per code (slope, or I(RAMP)), ratios only (the rows trim_range,
    trim_step): range_pct = 100 (s63 - s0) / (s63 + s0); steps 100 (s(k+1) - s(k)) / sc,
    sc = (s0 + s63) / 2."""
    if len(s) != TRIM_CODES:
        raise BenchError(f"{len(s)} codes, not {TRIM_CODES}")
    sc = (s[0] + s[-1]) / 2.0
    steps = [100.0 * (b - a) / sc for a, b in zip(s, s[1:])]
    return {"range_pct": 100.0 * (s[-1] - s[0]) / (s[-1] + s[0]),
            "step_max_pct": max(steps), "step_min_pct": min(steps)}


def span_and_mid(codes):
    """code_mid = code(0.4 V); span_codes = code(0.6 V) - code(0.2 V)."""
    for vin in (0.2, 0.4, 0.6):
        if vin not in codes:
            raise BenchError(f"no conversion of {vin} V")
    return codes[0.4], codes[0.6] - codes[0.2]


def ripple_shift_lsb(shifts, slope):
    """Worst code shift, in LSB, from crossing-time shifts (s) at ripple phases 0/90/180/270.

    d(phi) = c + A cos(phi - phi0): c is the mean of the four, and
    A = sqrt(((d0 - d180) / 2)^2 + ((d90 - d270) / 2)^2). The worst phase shifts the code by
    |c| + A, taken to volts by the measured slope (V/us) and to LSB by 3.125 mV.
    """
    for phase in (0, 90, 180, 270):
        if phase not in shifts:
            raise BenchError(f"no crossing at ripple phase {phase}")
    if not slope > 0:
        raise BenchError(f"slope {slope!r}")
    d0, d90, d180, d270 = (shifts[p] for p in (0, 90, 180, 270))
    c = (d0 + d90 + d180 + d270) / 4.0
    a = math.hypot((d0 - d180) / 2.0, (d90 - d270) / 2.0)
    return (abs(c) + a) * slope * 1e6 / LSB


def code_from_bits(levels, vdd):
    """An 8-bit code from the analog levels of code[7:0] (MSB first); each level must be a
    clear 0 or 1 (within 10% of a rail)."""
    if len(levels) != 8:
        raise BenchError(f"{len(levels)} code bits")
    code = 0
    for level in levels:
        if level > 0.9 * vdd:
            bit = 1
        elif level < 0.1 * vdd:
            bit = 0
        else:
            raise BenchError(f"code bit at {level!r} V is neither 0 nor 1")
        code = (code << 1) | bit
    return code


_TEMP_LINE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


def check_analysis_temp(lines, temp):
    """The transient ran at the temperature asked for (ngspice says so at each analysis)."""
    temps = [float(m.group(1)) for m in map(_TEMP_LINE.search, lines) if m]
    if not temps:
        raise BenchError("ngspice did not say at what temperature it ran")
    if any(abs(t - temp) > 1e-6 for t in temps):
        raise BenchError(f"analysis ran at {temps[-1]} C, not at {temp} C")


def check_on_state(v):
    """The channel did its job: core on with its second loop in control, amplifier holding IZ,
    ramp reset (dict of volts)."""
    vref, iz, vhold, vg, vdd = v["vref"], v["iz"], v["vhold"], v["vg"], v["vdd"]
    if not (VREF_WINDOW[0] <= vref <= VREF_WINDOW[1]):
        raise BenchError(f"core off: VREF {vref:.4f} V outside {VREF_WINDOW}")
    if abs(iz - vhold) > HOLD_ERROR_MAX:
        raise BenchError(f"amplifier railed: IZ - VHOLD = {1e3 * (iz - vhold):.2f} mV")
    if not (RAIL_MARGIN <= vg <= vdd - RAIL_MARGIN):
        raise BenchError(f"amplifier railed: VG {vg:.3f} V within {RAIL_MARGIN} V of a rail")
    n1, nt = v["n1"], v["nt"]
    if not (N1_MIN <= n1 <= nt - N1_TAIL_GAP):
        raise BenchError(f"amplifier railed: N1 {n1:.3f} V outside {N1_MIN} .. NT - "
                         f"{N1_TAIL_GAP} = {nt - N1_TAIL_GAP:.3f} V")
    if not (VBB_WINDOW[0] <= v["vbb"] <= VBB_WINDOW[1]):
        raise BenchError(f"core's second loop railed: VBB {v['vbb']:.4f} V outside {VBB_WINDOW}")
    if "ramp_reset" in v and abs(v["ramp_reset"]) > RAMP_RESET_MAX:
        raise BenchError(f"RAMP at {1e3 * v['ramp_reset']:.2f} mV during RST")


# ---------------------------------------------------------------- the session

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class Ngspice:
    """One interactive ngspice session (pipe mode) on one deck."""

    def __init__(self, deck_text, workdir, name="bench"):
        os.makedirs(workdir, exist_ok=True)
        self.workdir = workdir
        self.deck = os.path.join(workdir, f"{name}.sp")
        with open(self.deck, "w") as f:
            f.write(deck_text)
        with open(os.path.join(workdir, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        self.log = open(os.path.join(workdir, f"{name}.log"), "w")
        self.proc = subprocess.Popen(["ngspice", "-p", self.deck], cwd=workdir,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.run([])                      # the deck is read: its errors surface here

    def run(self, commands):
        """Run control commands; return what ngspice printed. Raises on a fatal line."""
        self.count += 1
        mark = f"@@done{self.count}"
        for c in list(commands) + [f"echo {mark}"]:
            self.log.write("> " + c + "\n")
            self.proc.stdin.write(c + "\n")
        self.proc.stdin.flush()
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.log.flush()
                raise BenchError("ngspice ended unexpectedly; see " + self.log.name)
            line = line.rstrip("\n")
            self.log.write(line + "\n")
            if line.strip() == mark:
                break
            out.append(line)
        self.log.flush()
        bad = fatal_lines(out)
        if bad:
            raise BenchError("ngspice: " + bad[0].strip())
        return out

    def values(self, commands, names):
        return parse_values(self.run(commands), names)

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait(timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.proc.kill()
        self.log.close()


def measure(session, meas_lines, names):
    """Run .meas lines in a session; every name must come back measured (a sentinel catches a
    failed measure, which would otherwise keep an old value)."""
    # Results are kept under m_NAME: a vector named as a node (vref, vdd) would shadow that
    # node's voltage in the plot, and the measure would read its own sentinel.
    lines = []
    for line in meas_lines:
        words = line.split(None, 3)
        if len(words) < 4 or words[0] != "meas" or words[2] not in names:
            raise BenchError(f"not a measure of a listed name: {line!r}")
        lines.append(f"{words[0]} {words[1]} m_{words[2]} {words[3]}")
    cmds = [f"let m_{n} = {SENTINEL}" for n in names] + lines
    cmds += [f'echo "@v {n} $&m_{n}"' for n in names]
    v = session.values(cmds, names)
    failed = [n for n in names if v[n] == SENTINEL]
    if failed:
        raise BenchError(f"measure failed: {', '.join(failed)}")
    return v


_PRINTED = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")


def printed_value(session, expr, name):
    """The value of an expression in the session, at print's precision (numdgt digits; echo
    gives six): it is formed as the vector `name`, printed, and read back."""
    out = session.run([f"let {name} = {expr}", f"print {name}"])
    found = [m.group(2) for m in map(_PRINTED.match, (l.strip() for l in out))
             if m and m.group(1) == name]
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError as exc:
        raise BenchError(f"{name} is not a number: {found[0]!r}") from exc
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite: {found[0]!r}")
    return value


# ---------------------------------------------------------------- the channel deck

def env_corner():
    """The corner that signoff runs this bench at (its environment)."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": os.environ["SIGNOFF_DIR"],
        }
    except KeyError as exc:
        raise BenchError(f"not run by signoff: {exc.args[0]} is not set") from exc


T_REL = 1.5e-6      # s: RST released (PWL drive); the core and the loop settle before it
T_HOLD_RST = 0.1e-6  # s: on the hold deck, RST falls here; RAMP is held at 0 V until T_REL
T_SEARCH = 1.0e-6   # s: RST's release is looked for after this (it is high before, from the
                    #    operating point in PWL mode)
T_STOP = 7.5e-6     # s: the slowest corner's ramp (0.125 V/us) passes 0.6 V by 6.3 us
RAMP_TOP = 0.6      # V: the slope's upper measuring point
SLOPE_SPARE = 0.9   # a ramp whose slope is expected runs to RAMP_TOP at this share of it...
RAMP_TAIL = 0.2e-6  # s: ...and this long after
WINDOW = 1.02e-6    # s: the on-state checks average over this before RST's release: one
                    #    whole period of the ripple bench's 1 MHz, so a rippled run's mean is
                    #    not read as an offset
# With the controller (conv): start requested at T_START_CTRL; RST, held high by the
# controller's reset from the operating point, is looked for after T_SEARCH_CTRL (past the
# first clock edge, before which the controller's outputs are still 0), and the on-state
# checks average over WINDOW_CTRL (no ripple there).
T_START_CTRL = 0.5e-6
T_SEARCH_CTRL = 0.2e-6
WINDOW_CTRL = 0.2e-6


def channel_deck(corner, root, counter=False, ripple=False, hold=False):
    """The whole channel at the corner, with real source impedances and edges.

    Parameters the session alters: vdd, vin, b0..b5 (trim bits), and with ripple rip_a (V)
    and rip_ph (deg). RST comes from a PWL source with 0.2 ns edges through 2 kohm, released
    at T_REL; with `counter`, from the controller (d_cosim) through a dac_bridge instead. With
    `hold` (the trimdac bench), RST falls at T_HOLD_RST and a bench switch holds RAMP at 0 V
    until T_REL, so that the current into its source is I(RAMP); the ramp starts when the
    switch opens.
    """
    vdd = corner["vdd"]
    lines = [
        "Lakra channel bench (written by benches/lakra_bench.py)",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {root}/spice/lakra.spice",
        f".param vdd={vdd} vin=0.4 " + " ".join(f"b{i}=0" for i in range(TRIM_BITS))
        + f" rip_a=0 rip_ph=0 trel={T_REL} tlow=1 tper=2",
    ]
    if ripple:
        lines.append("Vdd vdd_src 0 DC {vdd} SIN({vdd} {rip_a} 1Meg 0 0 {rip_ph})")
    else:
        lines.append("Vdd vdd_src 0 DC {vdd}")
    lines += [
        "Rs vdd_src vdd 1",
        "* EN high (channel on from its operating point), through 2 kohm from the supply",
        "Ren vdd en 2k",
        "* VIN from a source with 1 kohm",
        "Vvin vin_src 0 DC {vin}",
        "Rvin vin_src vin 1k",
        "* trim pins through 10 kohm",
    ]
    for i in range(TRIM_BITS):
        lines += [f"Vt{i} t{i}_src 0 DC {{b{i}*vdd}}", f"Rt{i} t{i}_src t{i} 10k"]
    lines += [
        "Xdut vdd 0 en vin rst t0 t1 t2 t3 t4 t5 cmp vref ramp lakra",
        "* CMP leaves through adc_bridge at VDD/2 with 5 fF",
        "Ccmp cmp 0 5f",
        f"Acmp [cmp] [dcmp] cmpbridge",
        f".model cmpbridge adc_bridge in_low={vdd / 2} in_high={vdd / 2}",
    ]
    if counter:
        lines += [
            f"* 50 MHz clock with 0.2 ns edges; reset released at 100 ns; start at {T_START_CTRL:g} s"
            " for two cycles",
            "Vclk clk 0 PULSE(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)",
            "Vrstn rstn 0 PWL(0 0 100n 0 100.2n {vdd})",
            f"Vstart start 0 PWL(0 0 {T_START_CTRL:g} 0 {T_START_CTRL + 0.2e-9:g} {{vdd}} "
            f"{T_START_CTRL + 40e-9:g} {{vdd}} {T_START_CTRL + 40.2e-9:g} 0)",
            "* enable high from the start: the channel converts settled on (EN above, from its",
            "* operating point); the controller is the conversion benches' build (WAKE_CYCLES = 1,",
            "* build/cosim_conv), so ready is up before start. The product's wake: the wake benches",
            "Venable enable 0 DC {vdd}",
            "Ain [clk rstn enable start] [dclk drstn denable dstart] inbridge",
            f".model inbridge adc_bridge in_low={vdd / 2} in_high={vdd / 2}",
            "Actl [dclk drstn denable dstart dcmp] "
            "[den drdy drst dval dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] ctl",
            f".model ctl d_cosim simulation=\"{root}/build/cosim_conv/lakra_cosim.so\"",
            "* controller bits reach the pins through dac_bridge, 0.2 ns edges, 2 kohm",
            "Aout [drst dval dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] "
            "[rst_d val c7 c6 c5 c4 c3 c2 c1 c0] outbridge",
            f".model outbridge dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n",
            "Rrst rst_d rst 2k",
            "* The controller holds RST high in reset and idle, but the digital outputs start at 0",
            "* in the operating point; without this, the operating point has C_R unshorted,",
            "* RAMP at VDD and the output units in triode, and the filtered gate line VGF of",
            "* lakra_out (time constant ~7 us) is still recovering during the first ramp.",
            f".ic v(rst)={vdd}",
        ]
        for n in ("val", "c7", "c6", "c5", "c4", "c3", "c2", "c1", "c0"):
            lines.append(f"Cl{n} {n} 0 5f")
    elif hold:
        lines += [
            f"* RST: high, released at {T_HOLD_RST:g} s with a 0.2 ns edge, through 2 kohm",
            f"Vrst rst_src 0 PULSE({{vdd}} 0 {T_HOLD_RST:g} 0.2n 0.2n 1 2)",
            "Rrst rst_src rst 2k",
            "* the bench's instrument, not the channel's: RAMP held at 0 V by a source through an",
            "* ideal switch (1 ohm on, 1e15 ohm off, no capacitance) until trel; I(RAMP) = i(vhold)",
            "Vhold ramp_h 0 DC 0",
            "Shold ramp ramp_h hold_c 0 holdsw",
            "Vholdc hold_c 0 PWL(0 1 {trel} 1 {trel+0.2n} 0)",
            ".model holdsw sw vt=0.5 vh=0.1 ron=1 roff=1e15",
        ]
    else:
        lines += [
            "* RST: high, released at trel with a 0.2 ns edge, through 2 kohm; high again after",
            "* tlow, every tper (one release unless the ripple bench sets them)",
            "Vrst rst_src 0 PULSE({vdd} 0 {trel} 0.2n 0.2n {tlow} {tper})",
            "Rrst rst_src rst 2k",
        ]
    lines += [".end", ""]
    return "\n".join(lines)


@dataclass
class Channel:
    """A session on the channel deck, with the steps the benches share."""
    session: Ngspice
    vdd: float
    counter: bool = False
    hold: bool = False
    temp: float = None
    trel: float = T_REL
    log: list = field(default_factory=list)

    def set(self, temp=None, vdd=None, code=None, vin=None, trel=None, **params):
        cmds = []
        if temp is not None:
            # kept and set again after every reset: reset restores the deck's .temp
            self.temp = temp
            cmds.append(f"option temp={temp}")
        if vdd is not None:
            self.vdd = vdd
            cmds.append(f"alterparam vdd={vdd}")
        if code is not None:
            for i, b in enumerate(trim_bits(code)):
                cmds.append(f"alterparam b{i}={b}")
        if vin is not None:
            cmds.append(f"alterparam vin={vin}")
        if trel is not None:
            # RST's first release; transient() runs to trel + (T_STOP - T_REL) by default
            self.trel = trel
            cmds.append(f"alterparam trel={trel}")
        for k, v in params.items():
            cmds.append(f"alterparam {k}={v}")
        self.session.run(cmds)

    def measure(self, meas_lines, names):
        return measure(self.session, meas_lines, names)

    def transient(self, tstop=None, tmax=10e-9):
        """One transient; returns RST's release time and the on-state checks before it.
        tstop defaults to the PWL release time (parameter trel) plus T_STOP - T_REL; tmax is the
        largest internal step."""
        self.run_tran(self.ramp_stop() if tstop is None else tstop, tmax)
        search, window = (T_SEARCH_CTRL, WINDOW_CTRL) if self.counter else (T_SEARCH, WINDOW)
        trel = self.measure([f"meas tran trel when v(rst)={self.vdd / 2} fall=1 td={search}"],
                            ["trel"])["trel"]
        if not (trel > search and trel > window):
            raise BenchError(f"RST never released after {search:g} s, or released before "
                             f"{window:g} s of on-state")
        v = self.on_state(trel - window, trel - 20e-9)
        v["trel"] = trel
        return v

    def run_tran(self, tstop, tmax):
        """reset, the temperature set again (reset restores the deck's), and one transient to
        tstop with internal steps of at most tmax; it must run at that temperature."""
        cmds = ["reset"] + ([f"option temp={self.temp}"] if self.temp is not None else [])
        out = self.session.run(cmds + [f"tran 2n {tstop} 0 {tmax:g}"])
        if self.temp is not None:
            check_analysis_temp(out, self.temp)

    def ramp_stop(self, expect=None):
        """A ramp transient's end: with `expect` (V/us), once a ramp of SLOPE_SPARE times that
        slope, released at trel, would have passed RAMP_TOP, and RAMP_TAIL after (a slower ramp
        fails its measure: it is never read short); without it, trel + T_STOP - T_REL."""
        if expect is None:
            return self.trel + (T_STOP - T_REL)
        return self.trel + RAMP_TOP / (SLOPE_SPARE * expect * 1e6) + RAMP_TAIL

    def on_state(self, t0, t1, extra=()):
        """The channel's state averaged over t0..t1 (RAMP's largest value there), checked by
        check_on_state; `extra` adds (name, measure) pairs, a measure such as "avg v(rst)" read
        over the same span."""
        w = f"from={t0} to={t1}"
        meas = [("vref", "avg v(vref)"), ("iz", "avg v(xdut.iz)"), ("vhold", "avg v(xdut.vhold)"),
                ("vg", "avg v(xdut.vg)"), ("n1", "avg v(xdut.xamp.n1)"),
                ("nt", "avg v(xdut.xamp.nt)"), ("vbb", "avg v(xdut.xcore.vbb)"),
                ("ramp_reset", "max v(ramp)"), ("vdd", "avg v(vdd)")] + list(extra)
        v = self.measure([f"meas tran {n} {m} {w}" for n, m in meas], [n for n, _ in meas])
        check_on_state(v)
        return v

    def ramp_slope(self, trel):
        """Slope (V/us) from RAMP's 0.2 V and 0.6 V crossings after the release; the
        amplifier must hold IZ within 5 mV of VHOLD throughout."""
        v = self.measure([f"meas tran t02 when v(ramp)=0.2 rise=1 td={trel}",
                          f"meas tran t06 when v(ramp)=0.6 rise=1 td={trel}"],
                         ["t02", "t06"])
        # echo gives six digits, print all ten: the time between the crossings, formed in
        # ngspice, at full precision (the trim's steps are read to 1e-5 of a slope)
        dt = printed_value(self.session, "m_t06 - m_t02", "m_dt")
        if not abs(dt - (v["t06"] - v["t02"])) <= 1e-5 * abs(dt):
            raise BenchError(f"ramp crossings read twice disagree: {dt!r}, {v['t06'] - v['t02']!r}")
        s = slope_vus(v["t02"] - trel, v["t02"] - trel + dt)
        # meas max takes a vector, not an expression: the error is formed first
        self.session.run(["let hold_err = abs(v(xdut.iz) - v(xdut.vhold))"])
        h = self.measure([f"meas tran hold max hold_err from={trel} to={v['t06']}"],
                         ["hold"])["hold"]
        if h > HOLD_ERROR_MAX:
            raise BenchError(f"amplifier lost IZ during the ramp: {1e3 * h:.2f} mV")
        return s

    def slope(self, code, temp=None, vdd=None, expect=None):
        """Slope (V/us) at a trim code. With `expect` (V/us), the transient ends once a ramp
        of SLOPE_SPARE times that slope would have passed 0.6 V (a slower ramp fails the
        measure: it is never read short); without it, at T_STOP."""
        # a slope needs RST from the PWL source: with the controller, a conversion ends (and
        # RST returns) once RAMP passes VIN
        if self.counter:
            raise BenchError("slopes are measured on the deck without the controller")
        self.set(temp=temp, vdd=vdd, code=code)
        # a slope is read from RAMP's crossings of a straight ramp: steps of up to 20 ns (the
        # comparator's timing, which wants 10 ns, is not read here)
        op = self.transient(self.ramp_stop(expect), tmax=20e-9)
        s = self.ramp_slope(op["trel"])
        self.log.append(f"slope code={code} temp={temp} vdd={self.vdd} s={s:.6f} V/us")
        return s

    def held_ramp(self, code, expect=None):
        """On the hold deck (trimdac): I(RAMP) in A with RAMP held at 0 V, the mean over the
        WINDOW before the switch opens at trel, and the slope in V/us of the ramp that
        follows, at a trim code, from one operating point. The channel must hold its on state
        over the window (as Channel.transient checks it before RST's release) and RAMP sit
        within RAMP_RESET_MAX of 0 V. With `expect` (V/us), the run ends once a ramp of
        SLOPE_SPARE times that slope would have passed 0.6 V; without it, at T_STOP."""
        if not self.hold:
            raise BenchError("held ramps need the deck with the hold switch")
        self.set(code=code)
        self.run_tran(self.ramp_stop(expect), 20e-9)
        v = self.on_state(self.trel - WINDOW, self.trel - 20e-9,
                          [("rst", "max v(rst)"), ("iramp", "avg i(vhold)")])
        if v["rst"] > 0.1 * v["vdd"]:
            raise BenchError(f"RST at {v['rst']:.3f} V while RAMP is held")
        # at print's precision (echo's six digits would limit a step to about 1e-3 of itself)
        i = printed_value(self.session, "m_iramp", "m_iramp_full")
        if not (i > 0 and abs(i - v["iramp"]) <= 1e-5 * i):
            raise BenchError(f"code {code}: I(RAMP) {i!r} (read twice: {v['iramp']!r})")
        s = self.ramp_slope(self.trel)
        self.log.append(f"held ramp code={code} iramp={i:.9g} A s={s:.9f} V/us")
        return i, s

    def trim(self, target=NOMINAL_SLOPE):
        """The corner's trim code at 27 C, 1.8 V (its process, res and cap). The first slope
        measured (code 32) sets the expected slope of the others, s32 (94 + c) / (94 + 32),
        which ends their transients early."""
        first = {}

        def measure(code):
            if not first:
                first[code] = self.slope(code, temp=TRIM_TEMP, vdd=TRIM_VDD)
                return first[code]
            (c0, s0), = first.items()
            return self.slope(code, temp=TRIM_TEMP, vdd=TRIM_VDD,
                              expect=s0 * (DAC_BASE + code) / (DAC_BASE + c0))

        return trim_search(measure, target)


def root_dir():
    return os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


_RTL_WAKE = re.compile(r"^\s*parameter\s+int\s+WAKE_CYCLES\s*=\s*(\d+)\s*,?\s*(//.*)?$")
_DECK_WAKE = re.compile(r"^\.param\s+wake_cycles\s*=\s*(\d+)\s*$", re.IGNORECASE)


def _one_match(lines, pattern, what):
    found = [int(m.group(1)) for m in map(pattern.match, lines) if m]
    if len(found) != 1:
        raise BenchError(f"{what}: {len(found)} definitions, not one")
    return found[0]


def wake_cycles_rtl(text):
    """WAKE_CYCLES, the controller's default (text of rtl/lakra_ctrl.sv): ready rises this
    many clock cycles after en."""
    return _one_match(text.splitlines(), _RTL_WAKE, "WAKE_CYCLES in the controller")


def wake_cycles_deck(text):
    """wake_cycles of the wake deck (text of benches/wake.sp): RST's release after EN's rise."""
    return _one_match(text.splitlines(), _DECK_WAKE, "wake_cycles in the wake deck")


def open_channel(name, counter=False, ripple=False, hold=False):
    corner = env_corner()
    deck = channel_deck(corner, root_dir(), counter=counter, ripple=ripple, hold=hold)
    session = Ngspice(deck, corner["dir"], name)
    return corner, Channel(session, corner["vdd"], counter=counter, hold=hold)


def print_figures(figures):
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
