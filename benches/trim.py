"""trim bench: the corner's trim code at 27 C and 1.8 V, then the trimmed slope's drift.

At the corner's process (and its res and cap): binary search at 27 C, 1.8 V for the code whose
slope is nearest 0.15625 V/us (monotonic by row trim_step_positive); then the slope at that one
code at 0, 27, 55, 85 C x 1.62, 1.8, 1.98 V. One ngspice session. Prints code and drift_pct
(worst deviation from the 27 C, 1.8 V slope, in %), and slope_vus at 27 C, 1.8 V; then, for
the datasheet's plot (no row judges them), each point's slope in V/us as slope_tT_vV, T the
temperature in C and V the supply in 10 mV (slope_t0_v162 .. slope_t85_v198).
"""
import sys

from lakra_bench import (DRIFT_TEMPS, DRIFT_VDDS, TRIM_TEMP, TRIM_VDD, BenchError,
                         drift_pct, open_channel, print_figures)


def main():
    corner, ch = open_channel("trim")
    try:
        code, found = ch.trim()
        # the drift stays within a few % of the trimmed slope: it sets each run's length
        expect = found[code]
        slopes = {(t, v): ch.slope(code, temp=t, vdd=v, expect=expect)
                  for t in DRIFT_TEMPS for v in DRIFT_VDDS}
    finally:
        ch.session.close()
    print("\n".join(ch.log), file=sys.stderr)
    print_figures({"code": code, "drift_pct": drift_pct(slopes),
                   "slope_vus": slopes[(TRIM_TEMP, TRIM_VDD)]})
    print_figures({f"slope_t{t:.0f}_v{100 * v:.0f}": slopes[(t, v)]
                   for t in DRIFT_TEMPS for v in DRIFT_VDDS})


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"trim: {exc}", file=sys.stderr)
        sys.exit(1)
