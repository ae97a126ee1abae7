"""trimdac bench: the trim's range and steps in slope terms, at the corner.

The rows trim_range and trim_step judge the ramp's slope s(k) at each code k (architecture,
"Trim"; design review G1). One ngspice session on the whole channel at the corner's process,
temperature and supply (lakra_bench.channel_deck with its hold switch). For code 0, each bit
alone, each pair of neighbouring bits (lakra_bench.DAC_CODES) and code 63, one transient from the
code's own operating point (Channel.held_ramp): RST falls at 0.1 us while a bench switch holds
RAMP at 0 V, and I(RAMP) is the mean current into that source over the 1.02 us before the switch
opens at 1.5 us; then the ramp runs free, and its slope comes from RAMP's 0.2 V and 0.6 V
crossings. VIN sits at 0.9 V, above the measuring window, so that the comparator does not trip
in it. The other codes follow by superposition (lakra_bench.superpose, dac_slopes): I(k) and
C(k) = I(k)/s(k) each a sum of a term for each set bit and one for each pair of neighbouring set
bits. Prints
  range_pct, step_max_pct, step_min_pct  the slopes' (s63 - s0) / (s63 + s0), and the largest
                                         and smallest step between neighbouring codes as a
                                         share of (s0 + s63) / 2, in %
  ratio_range_pct, ratio_step_max_pct, ratio_step_min_pct  the same of I(RAMP): the mirror ratio
  cap_span_ff                            C(k)'s largest minus smallest over the 64 codes, in fF
  superposition_63_pct                   100 (s63 superposed / s63 measured - 1): the
                                         superposition checked at the code with every bit set
and, on standard error, each code's slope (V/us), current (A) and C(k) (pF), measured or
superposed. With --scan (the trimscan bench, outside CI) it also measures the other 51 codes
and prints scan_range_pct, scan_step_max_pct, scan_step_min_pct from the 64 measured slopes,
superposition_err_pct, the largest |s_superposed / s_measured - 1| in %, and
superposition_step_err_pct, the largest difference of a step between the two, in points of %.
"""
import sys

from lakra_bench import (DAC_BASE, DAC_CODES, TRIM_CODES, UNTRIMMED_CODE, BenchError,
                         dac_figures, dac_slopes, open_channel, print_figures)

VIN_ABOVE = 0.9     # V
CHECK_CODE = TRIM_CODES - 1


def main(scan):
    corner, ch = open_channel("trimdac", hold=True)
    cur, slope = {}, {}
    try:
        ch.set(vin=VIN_ABOVE)
        # code 32 first, to its full length; it sets the expected slope of the others, which
        # ends their transients early (a ramp slower than 0.9 of it fails its measure)
        cur[UNTRIMMED_CODE], s32 = ch.held_ramp(UNTRIMMED_CODE)
        slope[UNTRIMMED_CODE] = s32
        codes = list(DAC_CODES) + [CHECK_CODE] + (list(range(TRIM_CODES)) if scan else [])
        for c in codes:
            if c not in slope:
                cur[c], slope[c] = ch.held_ramp(
                    c, expect=s32 * (DAC_BASE + c) / (DAC_BASE + UNTRIMMED_CODE))
    finally:
        ch.session.close()
    print("\n".join(ch.log), file=sys.stderr)
    s, i, cap = dac_slopes({c: cur[c] for c in DAC_CODES}, {c: slope[c] for c in DAC_CODES})
    for k in range(TRIM_CODES):
        how = "measured" if k in DAC_CODES else "superposed"
        line = f"trimdac code {k} slope {s[k]:.9g} iramp {i[k]:.9g} cap {1e12 * cap[k]:.9g} {how}"
        if k in slope and k not in DAC_CODES:
            line += f" scan {slope[k]:.9g}"
        print(line, file=sys.stderr)
    print_figures(dac_figures(s))
    print_figures({f"ratio_{k}": v for k, v in dac_figures(i).items()})
    print_figures({"cap_span_ff": 1e15 * (max(cap) - min(cap)),
                   "superposition_63_pct": 100 * (s[CHECK_CODE] / slope[CHECK_CODE] - 1)})
    if scan:
        m = [slope[k] for k in range(TRIM_CODES)]
        print_figures({f"scan_{k}": v for k, v in dac_figures(m).items()})
        print_figures({f"scan_ratio_{k}": v
                       for k, v in dac_figures([cur[k] for k in range(TRIM_CODES)]).items()})
        sc_p, sc_m = (s[0] + s[-1]) / 2, (m[0] + m[-1]) / 2
        print_figures({
            "superposition_err_pct": 100 * max(abs(a / b - 1) for a, b in zip(s, m)),
            "superposition_step_err_pct": 100 * max(
                abs((s[k + 1] - s[k]) / sc_p - (m[k + 1] - m[k]) / sc_m)
                for k in range(TRIM_CODES - 1)),
        })


if __name__ == "__main__":
    try:
        main("--scan" in sys.argv[1:])
    except BenchError as exc:
        print(f"trimdac: {exc}", file=sys.stderr)
        sys.exit(1)
