"""The trimmed ramp slope against temperature at the three corners and three supplies.

Reads the trim bench (benches/trim.py: the corner's code found at 27 C, 1.8 V, then that
code's slope at 0, 27, 55, 85 C x 1.62, 1.8, 1.98 V, printed as "slope_tT_vVVV = V/us" with
code and drift_pct) from the run folders of
    signoff sim signoff/lakra.toml trim --corner C --out DIR      (C = tt, ss_cold, ff_hot)
(command.log in each) and writes docs/plots/trim_slope.png: one panel a corner, each curve one
supply, as the change from the slope at 27 C, 1.8 V, with the 2 % drift limit. Usage:
    build/venv/bin/python docs/plots/plot_trimslope.py DIR [DIR ...] [--name RUN_NAME]
(the venv of make venv has matplotlib). The bench runs from the project's root, after make
layout for the extracted core array, or with --schematic.
The corners may share one DIR or each have its own. The title names the run and whether the
core array was extracted (the runs' cells.spice). Fails if a corner's log or any point is
missing, or if the points disagree with the drift the bench printed.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from runlogs import CORNERS, args, figures, need, netlist_kind, run_dir, save  # noqa: E402

TEMPS = (0, 27, 55, 85)
VDDS = (("162", 1.62), ("180", 1.8), ("198", 1.98))
DRIFT_MAX = 2.0     # %, row slope_trimmed_drift


def main():
    outs, run = args(__doc__)
    dirs = [run_dir(outs, "trim", c) for c in CORNERS]
    kind = netlist_kind(dirs)
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.3), dpi=90, sharey=True)
    for ax, d, corner in zip(axes, dirs, CORNERS):
        log = os.path.join(d, "command.log")
        figs = figures(log)
        code, drift = need(figs, ["code", "drift_pct"], log)
        s = {tag: need(figs, [f"slope_t{t}_v{tag}" for t in TEMPS], log) for tag, _ in VDDS}
        ref = s["180"][1]
        dev = {tag: [100 * (x / ref - 1) for x in s[tag]] for tag in s}
        worst = max(abs(x) for v in dev.values() for x in v)
        # the points are printed to 6 digits: their ratios to about 1e-3 %
        if abs(worst - drift) > 0.005:
            sys.exit(f"{log}: points give {worst:.4f} %, the bench printed drift {drift} %")
        for tag, vdd in VDDS:
            ax.plot(TEMPS, dev[tag], marker="o", ms=3, label=f"{vdd:.2f} V")
        for y in (-DRIFT_MAX, DRIFT_MAX):
            ax.axhline(y, color="grey", ls="--", lw=0.8)
        ax.set_title(f"{corner}: code {code:.0f}, drift {drift:.2f}%\n{ref:.4f} V/us at 27 C, 1.8 V",
                     fontsize=9)
        ax.set_xlabel("temperature (C)")
        ax.set_xticks(TEMPS)
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    axes[0].set_ylabel("slope change from 27 C, 1.8 V (%)")
    fig.suptitle(f"Trimmed ramp slope, limit +-2% dashed ({run}, {kind})", fontsize=9)
    fig.tight_layout()
    save(fig, "trim_slope.png")


if __name__ == "__main__":
    main()
