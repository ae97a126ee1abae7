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


# ---- trim DAC arithmetic (design review R6, G1) on a DAC with known units

def test_dac_known_units():
    u = 20e-9
    s = [u * (94 + k) for k in range(64)]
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


def test_dac_figures_wrong_length_fails():
    with pytest.raises(lb.BenchError):
        lb.dac_figures([1.0 + k for k in range(63)])


# ---- the trim in slope terms: superposition over the bits (design review G1)

def affine(v0, w, pairs=(0.0,) * 5):
    """v(k) = v0 + the sum of w[i] over the set bits of k + the sum of pairs[i] over the set
    neighbouring pairs (i, i + 1)."""
    return [v0 + sum(w[i] for i in range(6) if (k >> i) & 1)
            + sum(pairs[i] for i in range(5) if (k >> i) & 3 == 3) for k in range(64)]


def test_superpose_reproduces_bits_and_neighbouring_pairs():
    v = affine(3.0, [0.5, -1.25, 2.0, 7.0, 11.0, -13.0], [0.1, -0.2, 0.3, -0.4, -0.5])
    got = lb.superpose({c: v[c] for c in lb.DAC_CODES})
    assert got == pytest.approx(v, rel=1e-12)
    # and not a term of two bits that are not neighbours (bits 0 and 2 here)
    w = [x + (5.0 if (k & 5) == 5 else 0.0) for k, x in enumerate(v)]
    got = lb.superpose({c: w[c] for c in lb.DAC_CODES})
    assert got[5] != pytest.approx(w[5])


@pytest.mark.parametrize("bad", [
    lambda d: {k: v for k, v in d.items() if k != 16},          # a bit's code missing
    lambda d: {**d, 4: float("nan")},                            # not a number
])
def test_superpose_bad_input_fails(bad):
    d = {c: 1.0 + c for c in lb.DAC_CODES}
    with pytest.raises(lb.BenchError):
        lb.superpose(bad(d))


def test_dac_slopes_constant_capacitance_is_the_mirror_ratio():
    u, c = 20e-9, 16.3e-12
    cur = [u * (94 + k) for k in range(64)]
    slope = [i / c / 1e6 for i in cur]                           # V/us
    s, i, cap = lb.dac_slopes({k: cur[k] for k in lb.DAC_CODES},
                              {k: slope[k] for k in lb.DAC_CODES})
    assert s == pytest.approx(slope, rel=1e-12)
    assert cap == pytest.approx([c] * 64, rel=1e-12)             # farads: 16.3 pF
    f = lb.dac_figures(s)
    assert f["range_pct"] == pytest.approx(100 * 63 / 251, rel=1e-9)
    assert f["step_max_pct"] == pytest.approx(100 / 125.5, rel=1e-9)


def test_dac_slopes_capacitance_moving_with_the_code():
    # each bit b brings its current and a capacitance onto RAMP, and neighbouring bits a term
    # of their own: the step into code 32 (five bits leave, bit 5 joins) is larger than the
    # mirror's when bit 5 brings less per unit
    u, c0 = 20e-9, 16.3e-12
    cb = [5e-15, 5e-15, 6e-15, 7e-15, 20e-15, 24e-15]
    cp = [-0.1e-15, -0.1e-15, -0.1e-15, -0.1e-15, -0.5e-15]
    cur = [u * (94 + k) for k in range(64)]
    cap = affine(c0, cb, cp)
    slope = [i / c / 1e6 for i, c in zip(cur, cap)]
    s, _, got_cap = lb.dac_slopes({k: cur[k] for k in lb.DAC_CODES},
                                  {k: slope[k] for k in lb.DAC_CODES})
    assert s == pytest.approx(slope, rel=1e-12)
    assert max(got_cap) - min(got_cap) == pytest.approx(sum(cb) + sum(cp), rel=1e-9)   # 66 fF
    sc = (slope[0] + slope[63]) / 2
    steps = [100 * (b - a) / sc for a, b in zip(slope, slope[1:])]
    f = lb.dac_figures(s)
    assert f["step_max_pct"] == pytest.approx(max(steps), rel=1e-12)
    assert f["step_max_pct"] == pytest.approx(steps[31], rel=1e-12)       # 31 to 32
    assert f["step_max_pct"] > 100 / 125.5
    assert f["range_pct"] < 100 * 63 / 251


@pytest.mark.parametrize("bad", [
    lambda c, s: ({k: v for k, v in c.items() if k != 2}, s),   # a current missing
    lambda c, s: (c, {k: v for k, v in s.items() if k != 8}),   # a slope missing
    lambda c, s: (c, {**s, 1: 0.0}),                            # a slope not positive
    lambda c, s: ({**c, 32: -1.0}, s),                          # a preset current
])
def test_dac_slopes_bad_input_fails(bad):
    cur = {k: 20e-9 * (94 + k) for k in lb.DAC_CODES}
    slope = {k: 0.1 + 0.001 * k for k in lb.DAC_CODES}
    with pytest.raises(lb.BenchError):
        lb.dac_slopes(*bad(cur, slope))


def test_hold_deck_holds_ramp_until_release():
    corner = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice"}
    deck = lb.channel_deck(corner, "/root", hold=True).splitlines()
    # RST falls before RAMP's hold opens; the switch joins RAMP to a 0 V source while its
    # control is high, from the start to trel
    rst = [l for l in deck if l.startswith("Vrst ")]
    assert len(rst) == 1 and f"PULSE({{vdd}} 0 {lb.T_HOLD_RST:g} " in rst[0]
    assert lb.T_HOLD_RST < lb.T_REL - lb.WINDOW
    assert "Vhold ramp_h 0 DC 0" in deck
    assert "Shold ramp ramp_h hold_c 0 holdsw" in deck
    assert "Vholdc hold_c 0 PWL(0 1 {trel} 1 {trel+0.2n} 0)" in deck
    assert any(l.startswith(".model holdsw sw vt=0.5") for l in deck)
    # and the ordinary deck has no switch on RAMP
    plain = lb.channel_deck(corner, "/root")
    assert "Shold" not in plain and "Vhold " not in plain


class FakeSession:
    def __init__(self, out):
        self.out = out

    def run(self, commands):
        return self.out


def test_printed_value_reads_all_digits():
    got = lb.printed_value(FakeSession(["ngspice 3 -> print m_dt", "m_dt = 2.7191780123e-06"]),
                           "a - b", "m_dt")
    assert got == 2.7191780123e-06


@pytest.mark.parametrize("out", [
    [],                                               # not printed
    ["m_dt = 1e-6", "m_dt = 1e-6"],                   # twice
    ["m_dt = nan"],                                   # not finite
    ["m_dt = abc"],                                   # garbled
    ["m_dx = 1e-6"],                                  # another name
])
def test_printed_value_bad_fails(out):
    with pytest.raises(lb.BenchError):
        lb.printed_value(FakeSession(out), "a - b", "m_dt")


def table_lines():
    lines = []
    for k in range(64):
        how = "measured" if k in lb.DAC_CODES else "superposed"
        lines.append(f"trimdac code {k} slope {0.11 + 0.001 * k!r} iramp {20e-9 * (94 + k)!r} "
                     f"cap 17.4 {how}")
    return lines


def test_dac_table_reads_every_code():
    rows = lb.dac_table(["range_pct = 25"] + table_lines())
    assert len(rows) == 64
    assert rows[5][0] == pytest.approx(0.115)
    assert rows[32][3] == "measured" and rows[33][3] == "superposed"


@pytest.mark.parametrize("mutate", [
    lambda L: L[:-1],                                                    # code 63 missing
    lambda L: L + [L[3]],                                                # code 3 twice
    lambda L: L[:9] + [L[9].replace("slope 0.119", "slope x")] + L[10:],  # garbled
    lambda L: L[:9] + [L[9].replace("superposed", "measured")] + L[10:],  # 9 is no bit code
    lambda L: L[:9] + [L[9].replace("cap 17.4", "cap -17.4")] + L[10:],   # not positive
])
def test_dac_table_bad_input_fails(mutate):
    with pytest.raises(lb.BenchError):
        lb.dac_table(mutate(table_lines()))
