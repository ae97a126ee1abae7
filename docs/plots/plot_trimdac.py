"""The trim: the ramp's slope against trim code 0..63 at the three corners.

Reads the trimdac bench (benches/trimdac.py: I(RAMP) and the slope at code 0 and each bit
alone, the other codes by superposition; its lines "trimdac code K slope S iramp I cap C HOW"
in command.log, read by the bench's own parser lakra_bench.dac_table) from the run folders of
    signoff sim signoff/lakra.toml trimdac --corner C --out DIR      (C = tt, ss_cold, ff_hot;
                                                                    about 2 min a corner)
and writes docs/plots/trim_dac.png: the slope in V/us against code, and each step between
neighbouring codes as a share of the centre slope (s0 + s63) / 2 (the rows trim_step and
trim_step_positive). Usage:
    build/venv/bin/python docs/plots/plot_trimdac.py DIR [DIR ...] [--name RUN_NAME]
(the venv of make venv has matplotlib). The bench runs from the project's root, after make
layout for the drawn leaves. The corners may share one DIR or each have its own. The title
names the run. Fails if a code is missing or invalid, or if the slopes disagree with the
figures the bench printed.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from runlogs import CORNERS, args, figures, need, read_text, run_dir, save  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..",
                                "benches"))
from lakra_bench import BenchError, dac_figures, dac_table  # noqa: E402

STEP_MAX = 0.8      # %, row trim_step


def main():
    outs, run = args(__doc__)
    dirs = [run_dir(outs, "trimdac", c) for c in CORNERS]
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.3), dpi=90)
    for d, corner in zip(dirs, CORNERS):
        log = os.path.join(d, "command.log")
        try:
            rows = dac_table(read_text(log).splitlines())
        except BenchError as exc:
            sys.exit(f"{log}: {exc}")
        s = [r[0] for r in rows]
        printed = need(figures(log), ["range_pct", "step_max_pct", "step_min_pct"], log)
        again = dac_figures(s)
        if any(abs(a - b) > 1e-4 * abs(b) for a, b in
               zip((again["range_pct"], again["step_max_pct"], again["step_min_pct"]), printed)):
            sys.exit(f"{log}: slopes disagree with the figures printed")
        codes = list(range(len(s)))
        line, = ax1.plot(codes, s, lw=1, label=f"{corner}: range {printed[0]:.2f}%")
        meas = [k for k in codes if rows[k][3] == "measured"]
        ax1.plot(meas, [s[k] for k in meas], "o", ms=3, color=line.get_color())
        sc = (s[0] + s[-1]) / 2
        ax2.plot(codes[1:], [100 * (b - a) / sc for a, b in zip(s, s[1:])], marker="o", ms=2,
                 label=f"{corner}: {printed[2]:.3f}..{printed[1]:.3f}%")
    ax1.set_xlabel("trim code (dots: measured; line: superposed)")
    ax1.set_ylabel("ramp slope (V/us)")
    ax1.legend(fontsize=7)
    ax1.grid(True, alpha=0.3)
    ax2.axhline(STEP_MAX, color="grey", ls="--", lw=0.8)
    lo, hi = ax2.get_ylim()
    ax2.set_ylim(min(lo, STEP_MAX) - 0.002, max(hi, STEP_MAX) + 0.002)
    ax2.set_xlabel("trim code (step from the code below)")
    ax2.set_ylabel("step, % of centre (limit 0.8% dashed)")
    ax2.legend(fontsize=7)
    ax2.grid(True, alpha=0.3)
    fig.suptitle(f"Trim: ramp slope against code ({run})", fontsize=9)
    fig.tight_layout()
    save(fig, "trim_dac.png")


if __name__ == "__main__":
    main()
