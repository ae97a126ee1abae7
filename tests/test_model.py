"""Tests of the error model (model/lakra.py): each equation on a case with a known answer, tight
enough to catch a factor of 2 or a swapped sign; and the model bench's parsing of its block
runs (a missing or garbled output fails)."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lakra as m  # noqa: E402
import lakra_bench as lb  # noqa: E402

T = m.T_CLK


# ---- the ramp

def test_ramp_current_units_and_sign():
    # 2 uA through 100 input units, 126 output units: 2.52 uA at v = 0
    assert m.ramp_current(0.0, 2e-6, 32) == pytest.approx(2.52e-6, rel=1e-12)
    # lam > 0: the current falls as RAMP rises, by lam v
    assert m.ramp_current(0.5, 2e-6, 32, lam=0.02) == pytest.approx(2.52e-6 * 0.99, rel=1e-12)
    # the mirror's ratio error multiplies
    assert m.ramp_current(0.0, 2e-6, 0, m=1.01) == pytest.approx(2e-6 * 94 / 100 * 1.01)


def test_ramp_linear_when_lam_zero():
    i0, c = 2.5e-6, 16e-12
    t = np.linspace(0, 5e-6, 11)
    v = m.ramp_voltage(t, i0, c, 0.0, 1e-3)
    assert np.allclose(v, 1e-3 + i0 * t / c, rtol=0, atol=1e-15)
    # doubling C_R halves the slope
    assert m.ramp_time(0.4, i0, 2 * c) == pytest.approx(2 * m.ramp_time(0.4, i0, c))


@pytest.mark.parametrize("v_ped", [-5e-3, 5e-3])
def test_ramp_solves_its_equation(v_ped):
    """C dv/dt = I0 (1 - lam v), v(0) = v_ped, against a fine Runge-Kutta integration."""
    i0, c, lam = 2.5e-6, 16e-12, 0.05
    f = lambda v: i0 * (1 - lam * v) / c  # noqa: E731
    v, h = v_ped, 1e-9
    for _ in range(5000):                  # 5 us in 1 ns steps, RK4
        k1 = f(v)
        k2 = f(v + h * k1 / 2)
        k3 = f(v + h * k2 / 2)
        k4 = f(v + h * k3)
        v += h * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    assert m.ramp_voltage(5e-6, i0, c, lam, v_ped) == pytest.approx(v, abs=1e-6)
    # ramp_time inverts ramp_voltage
    assert m.ramp_time(v, i0, c, lam, v_ped) == pytest.approx(5e-6, rel=1e-9)


def test_ramp_lam_positive_is_later():
    i0, c = 2.5e-6, 16e-12
    assert m.ramp_time(0.78, i0, c, 0.05) > m.ramp_time(0.78, i0, c, 0.0)
    assert m.ramp_time(0.78, i0, c, -0.05) < m.ramp_time(0.78, i0, c, 0.0)


def test_endpoint_residual_and_bow():
    v = np.array([0.0, 0.4, 0.8])
    t = np.array([0.0, 2.6e-6, 5.0e-6])        # 0.1 us late at mid-scale against the line
    r = m.endpoint_residual(v, t)
    assert r == pytest.approx([0.0, 0.1e-6, 0.0], abs=1e-15)
    assert m.bow_time(0.2, v, r) == pytest.approx(0.05e-6)


# ---- the comparator

def test_comparator_split_separates_offset_and_delay():
    # v_os = 1 mV, t_d = 8 ns: E(s) = 1 mV + s 8 ns
    s1, s2 = 0.15625e6, 0.078125e6
    vos, td = m.comparator_split(1e-3 + s1 * 8e-9, s1, 1e-3 + s2 * 8e-9, s2)
    assert vos == pytest.approx(1e-3, rel=1e-9)
    assert td == pytest.approx(8e-9, rel=1e-9)
    # a negative delay sample
    vos, td = m.comparator_split(-0.69e-3, s1, -0.69e-3 + (s2 - s1) * -4.48e-9, s2)
    assert td == pytest.approx(-4.48e-9, rel=1e-9)
    with pytest.raises(ValueError):
        m.comparator_split(1e-3, s1, 1e-3, s1)


def test_delay_counted_once():
    """A trip at RAMP = VIN with 9.07 ns of delay lands 9.07 ns after the ramp's VIN crossing,
    not twice that."""
    i0, c = 2.5e-6, 16e-12
    ramp_t = lambda v: m.ramp_time(v, i0, c)  # noqa: E731
    t = m.crossing_time(0.4, ramp_t, 0.0, 9.07e-9)
    assert t - ramp_t(0.4) == pytest.approx(9.07e-9, rel=1e-9)
    # the offset moves the level, not the delay: 1 mV at 0.15625 V/us is 6.4 ns
    t2 = m.crossing_time(0.4, ramp_t, 1e-3, 9.07e-9)
    assert t2 - t == pytest.approx(1e-3 * c / i0, rel=1e-9)


def test_release_delay_sign():
    """d_rst adds: with the crossing 127.8 T after RST's fall and RST 5 ns after its edge, the
    code is 128 (a subtracted delay would give 127)."""
    ramp_t = lambda v: v  # noqa: E731  (time equals level: 1 V/s, a stand-in)
    t = m.crossing_time(127.8 * T, ramp_t, 0.0, 0.0, d_rst=5e-9)
    assert m.code_from_time(t) == 128
    assert m.code_from_time(m.crossing_time(127.5 * T, ramp_t, 0.0, 0.0)) == 127


def test_comparator_term_interpolates_both_orders():
    lv = (0.02, 0.4, 0.78)
    assert m.comparator_term(0.21, lv, (1.0, 2.0, 4.0)) == pytest.approx(1.5)
    assert m.comparator_term(0.59, lv, (4.0, 2.0, 1.0)) == pytest.approx(1.5)


# ---- the count (rtl/lakra_ctrl.sv: a trip between edges m - 1 and m reports m - 1)

@pytest.mark.parametrize("edge", [1, 128, 256])
def test_code_between_edges(edge):
    assert m.code_from_time((edge - 0.5) * T) == min(edge - 1, 255)
    assert m.code_from_time((edge - 1e-6) * T) == min(edge - 1, 255)


def test_code_ends():
    assert m.code_from_time(-1e-9) == 0          # CMP already high at release
    assert m.code_from_time(0.0) == 0
    assert m.code_from_time(300 * T) == 255      # no trip: over-range
    assert m.code_from_time(255.5 * T) == 255


# ---- trim, drift, noise

def test_trim_slope_is_a_unit_count():
    assert m.trim_slope(0.15e6, 32) == pytest.approx(0.15e6)
    assert m.trim_slope(0.15e6, 0) == pytest.approx(0.15e6 * 94 / 126)
    assert m.trim_slope(0.15e6, 63) == pytest.approx(0.15e6 * 157 / 126)


@pytest.mark.parametrize("s32", [0.13e6, 0.1546e6, 0.18e6, 0.2e6])
def test_trim_code_matches_the_trim_bench(s32):
    """The model's choice and the trim bench's search (lakra_bench.trim_search) on the DAC's
    own slopes pick the same code."""
    code, _ = lb.trim_search(lambda c: m.trim_slope(s32, c) * 1e-6)
    assert m.trim_code(s32) == code


def test_trim_code_tie_takes_lower_code_in_either_order():
    # target halfway between codes 40 and 41: either order of evaluation gives 40
    s32 = 0.15625e6 / ((94 + 40.5) / 126)
    assert m.trim_code(s32) == 40
    code, _ = lb.trim_search(lambda c: m.trim_slope(s32, c) * 1e-6)
    assert code == 40


def test_ztc_fit_recovers_its_parameters():
    p = (2.0e-6, 1e-5, 2e-6, 3e-3)
    t = np.repeat(np.arange(0, 90, 5.0), 3)
    v = np.tile([1.62, 1.8, 1.98], 18)
    q = m.fit_ztc(t, v, m.ztc_current(t, v, p))
    assert q == pytest.approx(p, rel=1e-6, abs=1e-14)


def test_drift_sign_and_reference():
    p = (2.0e-6, 0.0, 0.0, 1e-2)          # +1 % a volt of supply
    assert m.slope_drift_pct(27.0, 1.8, p) == pytest.approx(0.0)
    assert m.slope_drift_pct(27.0, 1.98, p) == pytest.approx(0.18)
    assert m.slope_drift_pct(27.0, 1.62, p) == pytest.approx(-0.18)


def test_noise_lsb():
    # the comparator alone: 3.125 mV rms is one LSB (C_R huge, no gate term)
    assert m.noise_lsb(3.125e-3, 1.0, 27.0) == pytest.approx(1.0, rel=1e-9)
    # terms add in quadrature: 0.6 and 0.8 LSB give 1.0
    vg = 0.8 * m.LSB / (0.4 * 10.0)
    assert m.noise_lsb(0.6 * m.LSB, 1.0, 27.0, 0.4, 10.0, vg) == pytest.approx(1.0, rel=1e-6)
    # kT/C of 16 pF at 300 K is about 16 uV
    kt = m.K_BOLTZMANN * 300.0
    assert m.noise_lsb(0.0, 16e-12, 300.0 - 273.15) == pytest.approx(
        math.sqrt(kt / 16e-12) / m.LSB)


# ---- linearity

def test_inl_of_a_line_is_zero():
    s = m.NOMINAL_SLOPE
    lv = m.transition_levels(lambda v: v / s)
    assert lv[0] == pytest.approx(m.T_CLK * s)
    assert np.max(np.abs(m.inl_lsb(lv))) < 1e-6


def test_inl_of_a_known_bow():
    """A quadratic bend t = (v + a v^2) / s (a > 0: the ramp slows as it rises, so a count
    reaches a higher level at mid-scale than the endpoint line): the endpoint INL peaks at
    mid-scale with the sign of a, at a V^2 / 4 / LSB (V the span of the transitions)."""
    s, a = m.NOMINAL_SLOPE, 0.01
    lv = m.transition_levels(lambda v: (v + a * v * v) / s)
    inl = m.inl_lsb(lv)
    span = lv[-1] - lv[0]
    k = np.argmax(np.abs(inl))
    assert 120 <= k <= 135
    assert inl[k] > 0
    assert abs(inl[k]) == pytest.approx(a * span ** 2 / 4 / (span / 254), rel=0.02)
    # the opposite bend gives the opposite sign
    inl2 = m.inl_lsb(m.transition_levels(lambda v: (v - a * v * v) / s))
    assert inl2[k] < 0


def test_inl_endpoint_delays_in_either_order():
    """A comparator delay that differs at the two ends tilts nothing in the endpoint fit: the
    INL stays zero for a linear delay, whichever end is later."""
    s = m.NOMINAL_SLOPE
    for d0, d1 in ((2e-9, 8e-9), (8e-9, 2e-9)):
        f = lambda v, d0=d0, d1=d1: v / s + d0 + (d1 - d0) * v / 0.8  # noqa: E731
        assert np.max(np.abs(m.inl_lsb(m.transition_levels(f)))) < 1e-6


def test_transition_levels_refuse_a_non_monotonic_curve():
    with pytest.raises(ValueError):
        m.transition_levels(lambda v: np.abs(v - 0.4) / m.NOMINAL_SLOPE)


# ---- the model bench's parsing

def test_bench_values_missing_or_garbled_fail():
    with pytest.raises(lb.BenchError):
        lb.parse_values(["@v ir 2.5e-6"], ["ir", "vref"])
    with pytest.raises(lb.BenchError):
        lb.parse_values(["@v ir 2.5e-6x", "@v vref 0.86"], ["ir", "vref"])
    with pytest.raises(lb.BenchError):
        lb.parse_values(["@v ir nan", "@v vref 0.86"], ["ir", "vref"])
    with pytest.raises(lb.BenchError):
        lb.parse_values(["@v ir 1", "@v ir 2", "@v vref 0.86"], ["ir", "vref"])


def test_crossing_at_code_scales_the_ramp_by_the_unit_count():
    p = {"i0": 2.5e-6, "c_ramp": 16e-12, "lam": 0.0, "v_ped": 0.0,
         "bow_levels": [0.0, 0.4, 0.8], "bow_residual": [0.0, 4e-9, 0.0],
         "cmp_levels": [0.0, 0.8], "v_os": [0.0, 0.0], "t_d": [0.0, 0.0], "d_rst": 0.0,
         "code": 32}
    t32 = 16e-12 * 0.4 / 2.5e-6
    assert m.crossing_at_code(p, 32)(0.4) == pytest.approx(t32 + 4e-9, rel=1e-12)
    # code 63: 157 units against 126, so the ramp (and its bend) runs 126/157 of the time
    k = 157 / 126
    assert m.crossing_at_code(p, 63)(0.4) == pytest.approx((t32 + 4e-9) / k, rel=1e-12)
    # the comparator's terms and RST's delay add once (no bend, so the offset's level shift is
    # the ramp's line alone)
    flat = dict(p, bow_residual=[0.0, 0.0, 0.0])
    q = dict(flat, v_os=[1e-3, 1e-3], t_d=[8e-9, 8e-9], d_rst=2e-9)
    assert m.crossing_at_code(q, 32)(0.4) - m.crossing_at_code(flat, 32)(0.4) == pytest.approx(
        1e-3 * 16e-12 / 2.5e-6 + 10e-9, rel=1e-9)
