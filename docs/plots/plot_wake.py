"""Wake from a long sleep: VREF and the output units' gate line VGF against time from EN's
rise, at the three corners.

Reads the wake bench (benches/wake.sp: the channel from its EN-low operating point, EN rising
at ten, RST released at ten + WAKE_CYCLES x 20 ns; the waveform from ten to the first release
written to wake_wave.txt, columns time, v(vref), v(xdut.xout.vgf), times counted from EN's
rise; vref_settled_v, vgf_settled_v, wake_us, wake_core_us, wake_vgf_us and
wake_slope_err_pct in run.log) from the run folders of
    signoff sim signoff/lakra.toml wake --corner C --out DIR      (C = tt, ss_cold, ff_hot)
and writes docs/plots/wake.png: VREF's and VGF's distance from their settled values (mV, on a
symmetric log scale) against the time from EN's rise, with the 0.3 mV bands and the release
of RST. Usage:
    build/venv/bin/python docs/plots/plot_wake.py DIR [DIR ...] [--name RUN_NAME]
The corners may share one DIR or each have its own. The title names the run and whether the
core array was extracted (the runs' cells.spice). Fails if a corner's data file or figures
are missing, or the waveform does not reach the release.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from runlogs import CORNERS, args, figures, need, netlist_kind, read_text, run_dir, save  # noqa: E402

COLUMNS = ["time", "v(vref)", "v(xdut.xout.vgf)"]


def waveform(path, t_en, t_end):
    lines = read_text(path).splitlines()
    if not lines or lines[0].split()[:3] != COLUMNS:
        sys.exit(f"{path}: not the columns {', '.join(COLUMNS)}")
    t, vref, vgf = [], [], []
    for line in lines[1:]:
        a, b, c = (float(x) for x in line.split())
        if a < t_en:
            continue
        t.append(a - t_en)
        vref.append(b)
        vgf.append(c)
    if not t or t[-1] < t_end * 0.999:
        sys.exit(f"{path}: waveform ends before the release at {t_end * 1e6:g} us")
    return t, vref, vgf


def main():
    outs, run = args(__doc__)
    dirs = [run_dir(outs, "wake", c) for c in CORNERS]
    kind = netlist_kind(dirs)
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90, sharey=True)
    for d, corner, color in zip(dirs, CORNERS, ("C0", "C1", "C2")):
        log = os.path.join(d, "run.log")
        vref_f, vgf_f, ten, wake, core, vgfs, err = need(
            figures(log), ["vref_settled_v", "vgf_settled_v", "wake_ten_us", "wake_us",
                           "wake_core_us", "wake_vgf_us", "wake_slope_err_pct"], log)
        t, vref, vgf = waveform(os.path.join(d, "wake_wave.txt"), ten * 1e-6, wake * 1e-6)
        keep = [i for i, x in enumerate(t) if x <= 1.1 * wake * 1e-6]
        t, vref, vgf = [t[i] for i in keep], [vref[i] for i in keep], [vgf[i] for i in keep]
        us = [1e6 * x for x in t]
        ax1.plot(us, [1e3 * (v - vref_f) for v in vref], color=color, lw=1.1,
                 label=f"{corner}: within 0.3 mV at {core:.0f} us")
        ax2.plot(us, [1e3 * (v - vgf_f) for v in vgf], color=color, lw=1.1,
                 label=f"{corner}: at {vgfs:.0f} us; first ramp {err:+.3f} %")
        print(f"{corner}: wake_core_us {core:g}, wake_vgf_us {vgfs:g}, release at {wake:g} us, "
              f"wake_slope_err_pct {err:g}")
    for ax, name in ((ax1, "VREF"), (ax2, "VGF")):
        for y in (-0.3, 0.3):
            ax.axhline(y, color="grey", ls="--", lw=0.8)
        ax.axvline(wake, color="k", ls=":", lw=0.8)
        ax.set_yscale("symlog", linthresh=0.1)
        ax.set_xlabel("time from EN's rise (us); dotted: RST released")
        ax.set_title(f"{name} from its settled value", fontsize=8)
        ax.legend(fontsize=7, loc="lower right" if name == "VREF" else "upper right")
        ax.grid(True, alpha=0.3)
    ax1.set_ylabel("mV")
    fig.suptitle(f"Wake from a long sleep ({run}, {kind})", fontsize=9)
    fig.tight_layout()
    save(fig, "wake.png")


if __name__ == "__main__":
    main()
