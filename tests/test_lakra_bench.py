"""Tests of the command benches' measurement code, on signals with known answers."""
import math
import os
import shutil

import pytest

import lakra_bench as lb


# ---- parsing: missing or garbled input fails

def test_parse_values_reads_each_name():
    v = lb.parse_values(["junk", "@v a 1.5", "@v b -2e-3"], ["a", "b"])
    assert v == {"a": 1.5, "b": -2e-3}


@pytest.mark.parametrize("lines", [
    ["@v a 1.0"],                      # b missing
    ["@v a 1.0", "@v b abc"],          # garbled
    ["@v a 1.0", "@v b nan"],          # not finite
    ["@v a 1.0", "@v a 2.0", "@v b 1"],  # repeated
])
def test_parse_values_rejects_bad_input(lines):
    with pytest.raises(lb.BenchError):
        lb.parse_values(lines, ["a", "b"])


def test_fatal_lines():
    assert lb.fatal_lines(["Error: no such vector v(x)", "ok"]) == ["Error: no such vector v(x)"]
    assert lb.fatal_lines(["doAnalyses: TRAN:  Timestep too small"])
    assert not lb.fatal_lines(["Circuit: bench", "tval = 1e-6"])


# ---- slope: known answer, factor 2 and swapped edges

def test_slope_known_answer():
    # 0.4 V in 2.56 us is 0.15625 V/us
    assert lb.slope_vus(1.28e-6, 3.84e-6) == pytest.approx(0.15625, rel=1e-12)
    assert lb.slope_vus(1.28e-6, 6.40e-6) == pytest.approx(0.078125, rel=1e-12)


@pytest.mark.parametrize("t_low,t_high", [(3.84e-6, 1.28e-6), (-1.0, 1e-6), (1e-6, 1e-6)])
def test_slope_rejects_swapped_or_missing(t_low, t_high):
    with pytest.raises(lb.BenchError):
        lb.slope_vus(t_low, t_high)


def test_trim_bits():
    assert lb.trim_bits(32) == [0, 0, 0, 0, 0, 1]
    assert lb.trim_bits(5) == [1, 0, 1, 0, 0, 0]
    for bad in (-1, 64, 3.0):
        with pytest.raises(lb.BenchError):
            lb.trim_bits(bad)


# ---- trim search on a DAC with known units

def dac_slope(code, unit=0.15625 / 126.4, base=94):
    return unit * (base + code)


def test_trim_search_finds_nearest():
    calls = []

    def measure(c):
        calls.append(c)
        return dac_slope(c)

    code, slopes = lb.trim_search(measure)
    # 0.15625 / unit = 126.4 units -> code 32.4 -> nearest 32
    assert code == 32
    # a linear DAC: code 32, the predicted code and its neighbour
    assert len(calls) == len(set(calls)) <= 3
    # a slower part needs a higher code: 0.9 x unit -> 140.44 units -> code 46.4 -> 46
    code, _ = lb.trim_search(lambda c: 0.9 * dac_slope(c))
    assert code == 46
    # the nearer of c and c + 1 wins in both orders
    code, _ = lb.trim_search(lambda c: dac_slope(c, unit=0.15625 / 126.6))
    assert code == 33
    code, _ = lb.trim_search(lambda c: dac_slope(c, unit=0.15625 / 126.45))
    assert code == 32


def brute_nearest(f, target=lb.NOMINAL_SLOPE):
    return min(range(64), key=lambda c: (abs(f(c) - target), c))


@pytest.mark.parametrize("bow", [-0.08, -0.02, 0.0, 0.02, 0.08])
@pytest.mark.parametrize("scale", [0.8, 0.95, 1.0, 1.07, 1.2])
def test_trim_search_nonlinear_dac_matches_brute_force(bow, scale):
    # a monotonic DAC bent by up to 8% of its span: the prediction misses by several codes,
    # and the walk must still land on the nearest code, as a search of all 64 would
    def f(c):
        x = c / 63.0
        return scale * dac_slope(c) * (1 + bow * x * (1 - x))
    code, slopes = lb.trim_search(f)
    assert code == brute_nearest(f)
    assert all(slopes[k] == f(k) for k in slopes)


def test_trim_search_ends_of_range():
    assert lb.trim_search(lambda c: 10.0 + c)[0] == 0
    assert lb.trim_search(lambda c: 0.001 * (1 + c))[0] == 63


def test_trim_search_fails_on_bad_measure():
    with pytest.raises(lb.BenchError):
        lb.trim_search(lambda c: -1.0)


# ---- drift: the worst, in both orders, and every point required

def grid(value=1.0):
    return {(t, v): value for t in lb.DRIFT_TEMPS for v in lb.DRIFT_VDDS}


def test_drift_known_answer_and_worst_either_sign():
    g = grid(0.156)
    g[(0.0, 1.62)] = 0.156 * 1.015
    g[(85.0, 1.98)] = 0.156 * 0.98
    assert lb.drift_pct(g) == pytest.approx(2.0, rel=1e-9)
    g[(0.0, 1.62)] = 0.156 * 1.03
    assert lb.drift_pct(g) == pytest.approx(3.0, rel=1e-9)


def test_drift_needs_every_point():
    g = grid()
    del g[(55.0, 1.8)]
    with pytest.raises(lb.BenchError):
        lb.drift_pct(g)


# ---- span and mid

def test_span_and_mid():
    assert lb.span_and_mid({0.2: 64, 0.4: 128, 0.6: 192}) == (128, 128)
    assert lb.span_and_mid({0.2: 70, 0.4: 127, 0.6: 190}) == (127, 120)
    with pytest.raises(lb.BenchError):
        lb.span_and_mid({0.2: 64, 0.6: 192})


# ---- ripple: the phase fit on a case with phi0 = 45 deg

def test_ripple_fit_phi0_45():
    c, a, phi0 = 2e-9, 10e-9, math.radians(45)
    d = {p: c + a * math.cos(math.radians(p) - phi0) for p in (0, 90, 180, 270)}
    # |c| + A = 12 ns; at 0.15625 V/us that is 1.875 mV = 0.6 LSB
    assert lb.ripple_shift_lsb(d, 0.15625) == pytest.approx(0.6, rel=1e-9)
    # the worst single phase reads only c + A cos(45) = 9.07 ns: the fit must not
    assert max(abs(x) for x in d.values()) * 0.15625e6 / lb.LSB < 0.5
    # the measured slope, not the nominal, turns time into LSB
    assert lb.ripple_shift_lsb(d, 0.15625 * 0.81) == pytest.approx(0.6 * 0.81, rel=1e-9)
    # negative offset counts by its size
    d2 = {p: -c + a * math.cos(math.radians(p) - phi0) for p in d}
    assert lb.ripple_shift_lsb(d2, 0.15625) == pytest.approx(0.6, rel=1e-9)


def test_ripple_needs_four_phases():
    with pytest.raises(lb.BenchError):
        lb.ripple_shift_lsb({0: 1e-9, 90: 1e-9, 180: 1e-9}, 0.156)


# ---- code bits

def test_code_from_bits():
    assert lb.code_from_bits([1.8, 0, 0, 0, 0, 0, 0, 0], 1.8) == 128
    assert lb.code_from_bits([0, 0, 0, 0, 0, 0, 0, 1.79], 1.8) == 1
    assert lb.code_from_bits([0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8], 1.8) == 127
    with pytest.raises(lb.BenchError):
        lb.code_from_bits([0.9] + [0] * 7, 1.8)      # mid-rail bit
    with pytest.raises(lb.BenchError):
        lb.code_from_bits([0] * 7, 1.8)


def test_on_state_checks():
    good = {"vref": 0.8, "iz": 0.45, "vhold": 0.451, "vg": 0.7, "vdd": 1.8, "ramp_reset": 1e-4,
            "n1": 0.62, "nt": 0.9, "vbb": 0.11}
    lb.check_on_state(good)
    for key, value in [("vref", 0.1), ("iz", 0.46), ("vg", 1.65), ("vg", 0.1),
                       ("ramp_reset", 0.01), ("n1", 0.29), ("n1", 0.86), ("nt", 0.66),
                       ("vbb", 0.0), ("vbb", 0.019), ("vbb", 0.36)]:
        bad = dict(good, **{key: value})
        with pytest.raises(lb.BenchError):
            lb.check_on_state(bad)


# ---- the ngspice session, on a deck without the kit

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice missing")


@needs_ngspice
def test_session_measures_and_catches_failed_measure(tmp_path):
    deck = "divider\nV1 a 0 PULSE(0 1 1u 1u 1u 10u 20u)\nR1 a b 1k\nR2 b 0 1k\n.end\n"
    s = lb.Ngspice(deck, str(tmp_path), "t")
    try:
        ch = lb.Channel(s, 1.0)
        s.run(["tran 10n 4u"])
        v = ch.measure(["meas tran tx when v(b)=0.25 rise=1"], ["tx"])
        assert v["tx"] == pytest.approx(1.5e-6, rel=1e-3)
        with pytest.raises(lb.BenchError):
            ch.measure(["meas tran ty when v(b)=0.9 rise=1"], ["ty"])   # never reached
        with pytest.raises(lb.BenchError):
            s.run(["print v(nonexistent)"])
    finally:
        s.close()


# ---- the analysis temperature: reset restores the deck's .temp, so each run is checked

def test_analysis_temp_read_from_ngspice():
    lb.check_analysis_temp(["Doing analysis at TEMP = 85.000000 and TNOM = 27.000000"], 85.0)
    lb.check_analysis_temp(["Doing analysis at TEMP = 0.000000 and TNOM = 27.000000"], 0.0)


@pytest.mark.parametrize("lines", [
    ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"],   # reset undid the temp
    ["Initial Transient Solution"],                                 # not said at all
    ["Doing analysis at TEMP = 85.000000 and TNOM = 27.000000",
     "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"],   # one of two wrong
])
def test_analysis_temp_wrong_or_missing_fails(lines):
    with pytest.raises(lb.BenchError):
        lb.check_analysis_temp(lines, 85.0)


# ---- trim DAC arithmetic (design review R6) on a DAC with known units

def dac_lines(currents):
    return [f"trimdac code {k} iramp {i!r}" for k, i in enumerate(currents)]


def test_dac_known_units():
    u = 20e-9
    s = lb.dac_currents(["noise"] + dac_lines([u * (94 + k) for k in range(64)]))
    f = lb.dac_figures(s)
    assert f["range_pct"] == pytest.approx(100 * 63 / (2 * 94 + 63), rel=1e-9)   # 25.10 %
    assert f["step_max_pct"] == pytest.approx(100 / (94 + 31.5), rel=1e-9)        # 0.797 %
    assert f["step_min_pct"] == pytest.approx(100 / (94 + 31.5), rel=1e-9)
    # a base of 94.5 units gives exactly 25.000 % (the review's R6 case)
    f2 = lb.dac_figures([u * (94.5 + k) for k in range(64)])
    assert f2["range_pct"] == pytest.approx(25.0, rel=1e-12)


@pytest.mark.parametrize("k", [10, 50])
def test_dac_worst_step_either_place(k):
    u = 20e-9
    big = [u * (94 + j + (0.5 if j > k else 0)) for j in range(64)]     # one step 1.5 units
    small = [u * (94 + j - (0.5 if j > k else 0)) for j in range(64)]   # one step 0.5 unit
    fb, fs = lb.dac_figures(big), lb.dac_figures(small)
    assert fb["step_max_pct"] > 1.4 * fb["step_min_pct"]
    assert fs["step_min_pct"] < 0.6 * fs["step_max_pct"]
    sc = (big[0] + big[-1]) / 2
    assert fb["step_max_pct"] == pytest.approx(100 * 1.5 * u / sc, rel=1e-9)


def test_dac_negative_step_shows():
    u = 20e-9
    s = [u * (94 + j) for j in range(64)]
    s[31], s[32] = s[32], s[31]                      # codes swapped: one step negative
    assert lb.dac_figures(s)["step_min_pct"] < 0


@pytest.mark.parametrize("mutate", [
    lambda L: L[:-1],                                            # code 63 missing
    lambda L: L + [L[5]],                                        # code 5 twice
    lambda L: L[:7] + ["trimdac code 7 iramp abc"] + L[8:],      # garbled
    lambda L: L[:7] + ["trimdac code 7 iramp -1.0"] + L[8:],     # preset left (op failed)
    lambda L: L[:7] + ["trimdac code 7 iramp " + L[6].split()[-1]] + L[8:],  # stale repeat
    lambda L: L[:7] + ["trimdac code 7.5 iramp 2e-6"] + L[8:],   # not a code
])
def test_dac_bad_input_fails(mutate):
    u = 20e-9
    lines = dac_lines([u * (94 + k) for k in range(64)])
    with pytest.raises(lb.BenchError):
        lb.dac_currents(mutate(lines))
