"""Start-up from a slow (1 ms) supply ramp: VDD and VREF against time at the three corners.

Reads the startup bench (benches/startup.sp: the channel from 0 V, VDD ramped linearly to the
corner's supply over 1 ms and held 200 us; the slow start's waveform written to
startup_slow.txt, columns time, v(vdd), v(vref); vref_err_pct and settle_us in run.log) from
the run folders of
    signoff sim signoff/lakra.toml startup --corner C --out DIR      (C = tt, ss_cold, ff_hot)
and writes docs/plots/startup.png: VDD (dashed) and VREF (solid) against time, and, during
the ramp, VREF's distance from its settled value (the fast start's, vref_fast_v) against VDD,
with the 1 % band and the supply from which VREF stays in it. Usage:
    build/venv/bin/python docs/plots/plot_startup.py DIR [DIR ...] [--name RUN_NAME]
(the venv of make venv has matplotlib). The bench runs from the project's root, after make
layout for the extracted core array, or with --schematic.
The corners may share one DIR or each have its own. The title names the run and whether the
core array was extracted (the runs' cells.spice). Fails if a corner's data file or figures
are missing, or the waveform does not reach 1.2 ms.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from runlogs import CORNERS, args, figures, need, netlist_kind, read_text, run_dir, save  # noqa: E402

T_RAMP = 1e-3       # s, the slow start's supply ramp
T_END = 1.2e-3      # s, end of the run


def waveform(path):
    lines = read_text(path).splitlines()
    if not lines or lines[0].split()[:3] != ["time", "v(vdd)", "v(vref)"]:
        sys.exit(f"{path}: not the columns time, v(vdd), v(vref)")
    t, vdd, vref = [], [], []
    for line in lines[1:]:
        a, b, c = (float(x) for x in line.split())
        t.append(a)
        vdd.append(b)
        vref.append(c)
    if not t or t[-1] < T_END * 0.999:
        sys.exit(f"{path}: waveform ends before {T_END * 1e3} ms")
    return t, vdd, vref


def main():
    outs, run = args(__doc__)
    dirs = [run_dir(outs, "startup", c) for c in CORNERS]
    kind = netlist_kind(dirs)
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    for d, corner, color in zip(dirs, CORNERS, ("C0", "C1", "C2")):
        log = os.path.join(d, "run.log")
        err, settle, vfast = need(figures(log), ["vref_err_pct", "settle_slow_us",
                                                 "vref_fast_v"], log)
        t, vdd, vref = waveform(os.path.join(d, "startup_slow.txt"))
        ms = [1e3 * x for x in t]
        ax1.plot(ms, vdd, color=color, ls="--", lw=1)
        ax1.plot(ms, vref, color=color, lw=1.2, label=f"{corner}: VREF {vfast:.3f} V")
        # during the ramp: VREF's distance from its settled value against the supply, and
        # the supply from which it stays within 1 %
        pct = [100 * (v / vfast - 1) for v in vref]
        last_out = max((i for i, p in enumerate(pct) if abs(p) > 1), default=-1)
        if last_out + 1 >= len(t):
            sys.exit(f"{d}: VREF never within 1 % of {vfast} V")
        v_in = vdd[last_out + 1]
        ramp = [i for i, x in enumerate(t) if x <= T_RAMP]
        ax2.plot([vdd[i] for i in ramp], [pct[i] for i in ramp], color=color,
                 label=f"{corner}: within 1% from {v_in:.2f} V")
        print(f"{corner}: VREF within 1 % of {vfast:.4f} V from VDD = {v_in:.3f} V "
              f"(t = {1e6 * t[last_out + 1]:.1f} us), settle_slow_us {settle:g}, "
              f"vref_err_pct {err:g}")
    for y in (-1, 1):
        ax2.axhline(y, color="grey", ls="--", lw=0.8)
    ax2.set_ylim(-5, 3)
    ax2.set_xlim(1.1, 2.0)
    ax1.set_xlabel("time (ms)")
    ax1.set_ylabel("VDD dashed, VREF solid (V)")
    ax1.legend(fontsize=7, loc="upper left")
    ax1.grid(True, alpha=0.3)
    ax2.set_xlabel("VDD during the ramp (V)")
    ax2.set_ylabel("VREF from its settled value (%)")
    ax2.legend(fontsize=7)
    ax2.grid(True, alpha=0.3)
    fig.suptitle(f"Start-up, 1 ms supply ramp ({run}, {kind})", fontsize=9)
    fig.tight_layout()
    save(fig, "startup.png")


if __name__ == "__main__":
    main()
