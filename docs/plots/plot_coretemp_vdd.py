"""I(M4) against temperature at the three corners and three supplies.

Reads the coretemp bench (benches/coretemp.sp: lines "i4_tNN_vVVV = I" in nA, NN = 0..85 C
in 5 C steps, VVV = 162, 180, 198 for 1.62, 1.8, 1.98 V) from the run folders of
    signoff sim signoff/lakra.toml coretemp --corner C --out DIR      (C = tt, ss_cold, ff_hot)
and writes docs/plots/core_temp_vdd.png, one panel a corner, each curve one supply, as the
change from the corner's I(M4) at 27 C and 1.8 V. Usage:
    build/venv/bin/python docs/plots/plot_coretemp_vdd.py DIR [DIR ...] [--name RUN_NAME]
(the venv of make venv has matplotlib). The bench runs from the project's root, after make
layout for the extracted core array, or with --schematic.
The corners may share one DIR (--corner tt,ss_cold,ff_hot -j 2) or each have its own. The title
names the run and whether the core array was extracted (the runs' cells.spice). Fails if a
corner's log or any point is missing.
"""
import os

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from runlogs import CORNERS, args, figures, need, netlist_kind, run_dir, save  # noqa: E402

TEMPS = list(range(0, 90, 5))
VDDS = (("162", 1.62), ("180", 1.8), ("198", 1.98))


def i27(i):
    """I at 27 C, between the 25 and 30 C points."""
    return i[5] * 0.6 + i[6] * 0.4


def main():
    outs, run = args(__doc__)
    dirs = [run_dir(outs, "coretemp", c) for c in CORNERS]
    kind = netlist_kind(dirs)
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.3), dpi=90, sharey=True)
    for ax, d, corner in zip(axes, dirs, CORNERS):
        log = os.path.join(d, "run.log")
        figs = figures(log)
        curves = {tag: need(figs, [f"i4_t{t}_v{tag}" for t in TEMPS], log) for tag, _ in VDDS}
        ref = i27(curves["180"])
        for tag, vdd in VDDS:
            i = curves[tag]
            spread = (max(i) - min(i)) / i27(i) * 100
            ax.plot(TEMPS, [100 * (x / ref - 1) for x in i], marker="o", ms=2.5,
                    label=f"{vdd:.2f} V: spread {spread:.2f}%")
        ax.set_title(f"{corner}: {ref:.0f} nA at 27 C, 1.8 V", fontsize=9)
        ax.set_xlabel("temperature (C)")
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    axes[0].set_ylabel("I(M4) change from 27 C, 1.8 V (%)")
    fig.suptitle(f"Core ZTC sweep at three supplies ({run}, {kind})", fontsize=9)
    fig.tight_layout()
    save(fig, "core_temp_vdd.png")


if __name__ == "__main__":
    main()
