"""VREF's supply rejection against frequency, 10 Hz to 10 MHz, at the three corners.

Reads the psrr bench (benches/psrr.sp: the whole channel at code 32 with RST high, .ac with
1 V on the supply source; lines "psrr_fN = dB", N the frequency in Hz rounded, 10 a decade,
besides psrr_10k_db, psrr_1m_db and psrr_dc_db) from the run folders of
    signoff sim signoff/lakra.toml psrr --corner C --out DIR      (C = tt, ss_cold, ff_hot)
and writes docs/plots/psrr.png, with the limits at 10 kHz (40 dB) and 1 MHz (25 dB, stretch).
Usage:
    build/venv/bin/python docs/plots/plot_psrr.py DIR [DIR ...] [--name RUN_NAME]
(the venv of make venv has matplotlib). The bench runs from the project's root, after make
layout for the extracted core array, or with --schematic.
The corners may share one DIR or each have its own. The title names the run and whether the
core array was extracted (the runs' cells.spice). Fails if a corner's log or any of the 61
points is missing.
"""
import os

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from runlogs import CORNERS, args, figures, need, netlist_kind, run_dir, save  # noqa: E402

# the bench's grid: 10 ** (1 + k / 10) Hz, k = 0..60, named by the frequency rounded to 1 Hz
FREQS = [10 ** (1 + k / 10) for k in range(61)]
LIMITS = ((1e4, 40.0, "limit at 10 kHz, 40 dB", "left"),
          (1e6, 25.0, "stretch limit at 1 MHz, 25 dB", "right"))


def main():
    outs, run = args(__doc__)
    dirs = [run_dir(outs, "psrr", c) for c in CORNERS]
    kind = netlist_kind(dirs)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for d, corner in zip(dirs, CORNERS):
        log = os.path.join(d, "run.log")
        figs = figures(log)
        db = need(figs, [f"psrr_f{int(f + 0.5)}" for f in FREQS], log)
        dc, p10k = need(figs, ["psrr_dc_db", "psrr_10k_db"], log)
        ax.semilogx(FREQS, db, label=f"{corner}: {p10k:.1f} dB at 10 kHz, {dc:.1f} dB DC")
    for f, lim, text, side in LIMITS:
        ax.plot([f], [lim], marker="^", color="k", ls="none", ms=6)
        ax.annotate(text, (f, lim), textcoords="offset points", fontsize=7, ha=side,
                    xytext=(6 if side == "left" else -6, -3), va="top")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("VREF supply rejection (dB)")
    ax.set_xlim(10, 1e7)
    ax.set_ylim(bottom=min(ax.get_ylim()[0], 20))
    ax.set_title(f"VREF supply rejection ({run}, {kind})", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    save(fig, "psrr.png")


if __name__ == "__main__":
    main()
