"""Lakra's error model: the channel's conversion as a chain of error terms.

One function a term, each docstring giving its equation once. The parameters come from block
benches run at the corner (benches/model.py fits them); nothing here runs a simulator.

The conversion (architecture, "Model"):

    t_x  = d_rst + t_ramp(vin + v_os(vin)) + t_d(vin)          crossing time from the
                                                               clock edge that releases RST
    code = floor(t_x / T_clk), clipped to 0..255               the controller's count

with the ramp from the reference current through the mirror onto C_R,

    I_R(v) = m * I_ZTC * (94 + code) / K * (1 - lam * v),  C_R dv/dt = I_R(v)

Units: SI throughout (V, A, F, s, K for temperatures where named, C for degrees Celsius).
"""
import math

import numpy as np

# the channel's fixed numbers (specification; spice/gen_lakra_out.py; rtl/lakra_ctrl.sv)
T_CLK = 20e-9            # s: 50 MHz count clock
LSB = 3.125e-3           # V: 0.8 V full scale / 256
N_CODES = 256
DAC_BASE = 94            # base units of the trim DAC
K_IN = 100               # units of the mirror's input branch: I_unit = I_ZTC / K_IN
TRIM_CODES = 64
UNTRIMMED_CODE = 32
NOMINAL_SLOPE = 0.15625e6  # V/s
LATENCY = 2              # the controller's synchroniser, in counts (removed by the controller)
K_BOLTZMANN = 1.380649e-23


# ---------------------------------------------------------------- the ramp

def ramp_current(v, i_ztc, code, m=1.0, lam=0.0, k_in=K_IN, base=DAC_BASE):
    """Current into C_R at RAMP = v:  I_R(v) = m I_ZTC (base + code) / K (1 - lam v).

    m is the mirror's ratio error (output unit against input unit at the same gate line),
    lam the fall of the output current per volt of RAMP (the output units' finite
    resistance: lam > 0 means the current falls as RAMP rises)."""
    return m * i_ztc * (base + code) / k_in * (1.0 - lam * np.asarray(v, dtype=float))


def ramp_time(v, i0, c_r, lam=0.0, v_ped=0.0):
    """Time for RAMP to reach v from its pedestal v_ped, with C_R dv/dt = I0 (1 - lam v):

        t(v) = C_R / (I0 lam) ln((1 - lam v_ped) / (1 - lam v))      (C_R (v - v_ped) / I0 at lam = 0)
    """
    v = np.asarray(v, dtype=float)
    if lam == 0.0:
        return c_r * (v - v_ped) / i0
    return c_r / (i0 * lam) * (np.log1p(-lam * v_ped) - np.log1p(-lam * v))


def ramp_voltage(t, i0, c_r, lam=0.0, v_ped=0.0):
    """RAMP at time t after release, the solution of C_R dv/dt = I0 (1 - lam v), v(0) = v_ped:

        v(t) = 1/lam - (1/lam - v_ped) exp(-lam I0 t / C_R)          (v_ped + I0 t / C_R at lam = 0)
    """
    t = np.asarray(t, dtype=float)
    if lam == 0.0:
        return v_ped + i0 * t / c_r
    return v_ped - (1.0 / lam - v_ped) * np.expm1(-lam * i0 * t / c_r)


def endpoint_residual(v, t):
    """Deviation of a crossing-time curve t(v) from the straight line through its ends:

        r(v_i) = t_i - (t_1 + (t_N - t_1) (v_i - v_1) / (v_N - v_1))
    """
    v = np.asarray(v, dtype=float)
    t = np.asarray(t, dtype=float)
    return t - (t[0] + (t[-1] - t[0]) * (v - v[0]) / (v[-1] - v[0]))


def bow_time(v, levels, residual):
    """The ramp's bend that the DC terms leave out (the release's settling, loads that move
    with RAMP), as a time: r(v) interpolated in the table measured on the ramp's transient,
    endpoint residual of the measured crossings minus that of the DC model (zero at both
    ends, so it carries shape only, never slope)."""
    return np.interp(v, levels, residual)


# ---------------------------------------------------------------- the comparator

def comparator_split(e1, s1, e2, s2):
    """Static offset and delay from the trip error at two ramp slopes, E(s) = v_os + s t_d:

        t_d = (E1 - E2) / (s1 - s2),   v_os = E1 - s1 t_d

    (E: RAMP at the output's crossing of VDD/2 minus VIN, V; s: V/s). Returns (v_os, t_d)."""
    if s1 == s2:
        raise ValueError("two different slopes are needed")
    t_d = (e1 - e2) / (s1 - s2)
    return e1 - s1 * t_d, t_d


def comparator_term(vin, levels, values):
    """A comparator figure (offset or delay) at the input level vin, interpolated linearly in
    the levels at which it was measured (held flat outside them)."""
    return np.interp(vin, levels, values)


# ---------------------------------------------------------------- the count

def crossing_time(vin, ramp_t, v_os, t_d, d_rst=0.0):
    """Crossing time from the clock edge that releases RST:

        t_x = d_rst + t_ramp(vin + v_os) + t_d

    ramp_t is the ramp's time-of-level function t_ramp(v); d_rst the delay from that clock
    edge to RST's fall at the ramp's switch (RAMP's time origin)."""
    return d_rst + ramp_t(np.asarray(vin, dtype=float) + v_os) + t_d


def crossing_at_code(p, code):
    """The crossing-time function t_x(vin) at trim code `code`, from the parameters p fitted at
    code p["code"] (keys i0, c_ramp, lam, v_ped, bow_levels, bow_residual, cmp_levels, v_os,
    t_d, d_rst, code): the ramp's current scales by the DAC's unit count, its times (the bend
    too) by the inverse,

        k = (94 + code) / (94 + p["code"]),  t_ramp(v) = ramp_time(v, k I0, ...) + bow(v) / k
    """
    k = (DAC_BASE + code) / (DAC_BASE + p["code"])

    def ramp_t(v):
        return (ramp_time(v, p["i0"] * k, p["c_ramp"], p["lam"], p["v_ped"])
                + bow_time(v, p["bow_levels"], p["bow_residual"]) / k)

    def crossing(vin):
        return crossing_time(vin, ramp_t,
                             comparator_term(vin, p["cmp_levels"], p["v_os"]),
                             comparator_term(vin, p["cmp_levels"], p["t_d"]), p["d_rst"])
    return crossing


def code_from_time(t_x, t_clk=T_CLK, n=N_CODES):
    """The controller's code for a comparator trip at t_x after the releasing edge:

        code = floor(t_x / T_clk), 0 if t_x <= 0 (CMP high at release), n - 1 at most

    A trip between edges m - 1 and m is reported as m - 1 (the controller removes its
    synchroniser's LATENCY counts); no trip within n counts gives n - 1 (over-range)."""
    t_x = np.asarray(t_x, dtype=float)
    c = np.floor(t_x / t_clk)
    c = np.where(t_x <= 0, 0, c)
    return np.clip(c, 0, n - 1).astype(int)


# ---------------------------------------------------------------- trim, drift, noise

def trim_slope(s32, code, base=DAC_BASE, ref=UNTRIMMED_CODE):
    """Slope at a trim code from the code-32 slope, the DAC's unit count:

        s(code) = s32 (base + code) / (base + 32)
    """
    return s32 * (base + code) / (base + ref)


def trim_code(s32, target=NOMINAL_SLOPE, codes=TRIM_CODES):
    """The trim's choice at 27 C, 1.8 V: the code whose slope s(code) is nearest the target,
    the lower code on a tie (as the trim bench's search chooses):

        code = argmin over c of |s(c) - s_nom|
    """
    best = None
    for c in range(codes):
        d = abs(trim_slope(s32, c) - target)
        if best is None or d < best[0] - 1e-12 * target:
            best = (d, c)
    return best[1]


def ztc_current(temp, vdd, p):
    """I_ZTC over temperature and supply, a fit to the core's sweep:

        I(T, V) = I0 (1 + a1 (T - 27) + a2 (T - 27)^2 + b (V - 1.8))

    p = (I0, a1, a2, b); T in C, V in volts."""
    i0, a1, a2, b = p
    dt = np.asarray(temp, dtype=float) - 27.0
    return i0 * (1.0 + a1 * dt + a2 * dt * dt + b * (np.asarray(vdd, dtype=float) - 1.8))


def fit_ztc(temps, vdds, currents):
    """Least-squares fit of ztc_current's p to a sweep (arrays of equal length)."""
    t = np.asarray(temps, dtype=float) - 27.0
    v = np.asarray(vdds, dtype=float) - 1.8
    y = np.asarray(currents, dtype=float)
    a = np.column_stack([np.ones_like(t), t, t * t, v])
    c, *_ = np.linalg.lstsq(a, y, rcond=None)
    i0 = c[0]
    return (i0, c[1] / i0, c[2] / i0, c[3] / i0)


def slope_drift_pct(temp, vdd, p, ref=(27.0, 1.8)):
    """The trimmed slope's drift from its 27 C, 1.8 V value, carried by I_ZTC (C_R, a MIM
    capacitor, has no temperature term in the kit's model; the mirror ratio is a unit count):

        drift = 100 (I(T, V) / I(27 C, 1.8 V) - 1)   %
    """
    return 100.0 * (ztc_current(temp, vdd, p) / ztc_current(ref[0], ref[1], p) - 1.0)


def noise_lsb(vn_cmp, c_r, temp_c, vin=0.4, gm_over_id=0.0, vn_gate=0.0, lsb=LSB):
    """Input-referred noise of one conversion, in LSB rms (an estimate):

        sigma = sqrt(vn_cmp^2 + kT / C_R + (vin gm/Id vn_gate)^2) / LSB

    vn_cmp: the comparator's noise from .noise at its trip point, integrated to its bandwidth;
    kT/C_R: the ramp capacitor's reset noise; the last term, the output units' gate-line noise
    vn_gate (V rms) turned into a slope error (gm/Id times it) seen at vin.
    A lower bound: it leaves out the ramp current's own noise (the core's, the amplifier's and
    the mirror's, integrated by the ramp over the conversion), and vn_cmp is itself low (its
    band is the whole comparator's at balance, not the preamplifiers')."""
    kt = K_BOLTZMANN * (temp_c + 273.15)
    return math.sqrt(vn_cmp ** 2 + kt / c_r + (vin * gm_over_id * vn_gate) ** 2) / lsb


# ---------------------------------------------------------------- linearity

def transition_levels(crossing, v_lo=-0.02, v_hi=0.82, n=N_CODES, t_clk=T_CLK, points=4097):
    """Input levels at which the code steps from k - 1 to k (k = 1 .. n - 1): the inverse of a
    monotonic crossing-time function, t_x(v_k) = k T_clk."""
    v = np.linspace(v_lo, v_hi, points)
    t = np.asarray(crossing(v), dtype=float)
    if np.any(np.diff(t) <= 0):
        raise ValueError("crossing time is not monotonic in the input")
    k = np.arange(1, n)
    tk = k * t_clk
    if tk[0] < t[0] or tk[-1] > t[-1]:
        raise ValueError("the code range is not covered by the input range")
    return np.interp(tk, t, v)


def inl_lsb(levels):
    """INL at each transition, endpoint fit, in LSB of the fitted line:

        INL_k = (v_k - v_1 - (k - 1) L) / L,   L = (v_last - v_1) / (N - 1)
    """
    levels = np.asarray(levels, dtype=float)
    n = len(levels)
    step = (levels[-1] - levels[0]) / (n - 1)
    return (levels - levels[0] - np.arange(n) * step) / step
