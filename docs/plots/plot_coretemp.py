"""Plot of the core's ZTC sweep: I(M4) against temperature at the three corners.

Reads the run logs that `signoff sim signoff/lakra.toml coretemp --corner C --out DIR_C` left
(lines "i4_tNN = value", nA) and writes docs/plots/core_temp.png. Usage:
    python3 docs/plots/plot_coretemp.py OUT_TT OUT_SS OUT_FF [RUN_NAME]
Each OUT is a signoff sim --out folder. Fails if a corner's log or any point is missing.
"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LINE = re.compile(r"^i4_t(\d+)\s*=\s*([-+0-9.eE]+)\s*$")


def read(out, corner):
    path = os.path.join(out, "spec", "coretemp", corner, "run.log")
    pts = {}
    with open(path) as f:
        for line in f:
            m = LINE.match(line.strip())
            if m:
                pts[int(m.group(1))] = float(m.group(2))
    want = list(range(0, 90, 5))
    missing = [t for t in want if t not in pts]
    if missing:
        sys.exit(f"{path}: no I(M4) at {missing} C")
    return want, [pts[t] for t in want]


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    run = sys.argv[4] if len(sys.argv) > 4 else "signoff sim coretemp, netlists not named"
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for out, corner in zip(sys.argv[1:4], CORNERS):
        t, i = read(out, corner)
        i27 = i[5] * 0.6 + i[6] * 0.4  # 27 C between the 25 C and 30 C points
        spread = (max(i) - min(i)) / i27 * 100
        ax.plot(t, [100 * (x / i27 - 1) for x in i], marker="o", ms=3,
                label=f"{corner}: {i27:.0f} nA at 27 C, spread {spread:.2f}%")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("I(M4) change from 27 C (%)")
    ax.set_title("Core ZTC sweep (" + run + ")", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    dst = os.path.join(os.path.dirname(os.path.abspath(__file__)), "core_temp.png")
    fig.savefig(dst)
    print(dst)


if __name__ == "__main__":
    main()
