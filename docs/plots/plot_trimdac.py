"""The trim DAC: I(RAMP) against trim code 0..63 at the three corners.

Reads the trimdac bench (benches/trimdac.sp with benches/trimdac_post.py: RAMP held at 0.4 V,
one operating point a code; the deck's lines "trimdac code K iramp I" in run.log, read by the
bench's own parser lakra_bench.dac_currents) from the run folders of
    signoff sim signoff/lakra.toml trimdac --corner C --out DIR      (C = tt, ss_cold, ff_hot;
                                                                    about 6.5 min a corner)
and writes docs/plots/trim_dac.png: I(RAMP) in uA against code, and each step between
adjacent codes as a share of the centre (s0 + s63) / 2 (the rows trim_step and
trim_step_positive). Usage:
    build/venv/bin/python docs/plots/plot_trimdac.py DIR [DIR ...] [--name RUN_NAME]
(the venv of make venv has matplotlib). The bench runs from the project's root, after make
layout for the extracted core array, or with --schematic.
The corners may share one DIR or each have its own. The title names the run and whether the
core array was extracted (the runs' cells.spice). Fails if a code is missing or invalid, or
if the currents disagree with the figures the post script printed (post.log).
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from runlogs import CORNERS, args, figures, need, netlist_kind, read_text, run_dir, save  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..",
                                "benches"))
from lakra_bench import BenchError, dac_currents, dac_figures  # noqa: E402

STEP_MAX = 0.8      # %, row trim_step


def main():
    outs, run = args(__doc__)
    dirs = [run_dir(outs, "trimdac", c) for c in CORNERS]
    kind = netlist_kind(dirs)
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.3), dpi=90)
    for d, corner in zip(dirs, CORNERS):
        log = os.path.join(d, "run.log")
        try:
            s = dac_currents(read_text(log).splitlines())
        except BenchError as exc:
            sys.exit(f"{log}: {exc}")
        post = os.path.join(d, "post.log")
        printed = need(figures(post), ["range_pct", "step_max_pct", "step_min_pct"], post)
        again = dac_figures(s)
        if any(abs(a - b) > 1e-4 * abs(b) for a, b in
               zip((again["range_pct"], again["step_max_pct"], again["step_min_pct"]), printed)):
            sys.exit(f"{log}: currents disagree with {post}")
        codes = list(range(len(s)))
        ax1.plot(codes, [1e6 * x for x in s], marker="o", ms=2,
                 label=f"{corner}: range {printed[0]:.2f}%")
        sc = (s[0] + s[-1]) / 2
        ax2.plot(codes[1:], [100 * (b - a) / sc for a, b in zip(s, s[1:])], marker="o", ms=2,
                 label=f"{corner}: {printed[2]:.3f}..{printed[1]:.3f}%")
    ax1.set_xlabel("trim code")
    ax1.set_ylabel("I(RAMP) at RAMP = 0.4 V (uA)")
    ax1.legend(fontsize=7)
    ax1.grid(True, alpha=0.3)
    ax2.axhline(STEP_MAX, color="grey", ls="--", lw=0.8)
    lo, hi = ax2.get_ylim()
    ax2.set_ylim(min(lo, STEP_MAX) - 0.002, max(hi, STEP_MAX) + 0.002)
    ax2.set_xlabel("trim code (step from the code below)")
    ax2.set_ylabel("step, % of centre (limit 0.8% dashed)")
    ax2.legend(fontsize=7)
    ax2.grid(True, alpha=0.3)
    fig.suptitle(f"Trim DAC ({run}, {kind})", fontsize=9)
    fig.tight_layout()
    save(fig, "trim_dac.png")


if __name__ == "__main__":
    main()
