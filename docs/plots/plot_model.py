"""The model's transfer curve and INL over 256 codes at the three corners.

Reads the parameters that the model bench fitted (model_params.json in each run folder of
`signoff sim signoff/lakra.toml model --corner C --out DIR_C`, or of a `signoff run`, under
spec/model/C/) and evaluates model/lakra.py at the model's trim code at each corner, as the
bench does for its inl_lsb figure. Writes docs/plots/model_transfer.png. Usage:
    python3 docs/plots/plot_model.py DIR_TT DIR_SS DIR_FF [RUN_NAME]
Each DIR is a folder holding spec/model/CORNER/model_params.json. Fails if one is missing.
"""
import json
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "model"))
import lakra as mdl  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    run = sys.argv[4] if len(sys.argv) > 4 else "model bench, run not named"
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8, 3.4))
    for out, corner in zip(sys.argv[1:4], CORNERS):
        with open(os.path.join(out, "spec", "model", corner, "model_params.json")) as f:
            p = json.load(f)
        cross = mdl.crossing_at_code(p, p["trim_code"])
        vin = np.linspace(0.0, 0.8, 801)
        codes = mdl.code_from_time(cross(vin))
        ax1.plot(vin, codes, lw=1, label=f"{corner} (trim {p['trim_code']})")
        inl = mdl.inl_lsb(mdl.transition_levels(cross, v_hi=0.86))
        ax2.plot(np.arange(1, mdl.N_CODES), inl, lw=1,
                 label=f"{corner}: max {np.max(np.abs(inl)):.3f} LSB")
    ax1.set_xlabel("VIN (V)")
    ax1.set_ylabel("code")
    ax1.set_title("Transfer, model", fontsize=9)
    ax1.legend(fontsize=7)
    ax1.grid(alpha=0.3)
    ax2.set_xlabel("code")
    ax2.set_ylabel("INL (LSB, endpoint fit)")
    ax2.set_title("INL over 256 codes, model", fontsize=9)
    ax2.legend(fontsize=7)
    ax2.grid(alpha=0.3)
    fig.suptitle(run, fontsize=8)
    fig.tight_layout()
    out = os.path.join(os.path.dirname(__file__), "model_transfer.png")
    fig.savefig(out, dpi=90)
    print(out)


if __name__ == "__main__":
    main()
