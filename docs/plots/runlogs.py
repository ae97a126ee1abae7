"""Reading the run folders that `signoff sim signoff/lakra.toml BENCH --corner C --out DIR`
leaves, for the plot scripts beside this file.

A run of bench B at corner C sits in DIR/spec/B/C/: run.log for a deck (command.log for a
command bench), cells.spice with the leaf netlists it simulated. Several corners may share one
--out folder or each have its own: every folder given is searched, and a corner found in two
of them is an error. Anything missing stops the plot (SystemExit with the reason).
"""
import os
import re
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
EXTRACTED_MARK = "extracted by Magic"   # cells.spice names each extracted leaf so


def run_dir(outs, bench, corner):
    """The one folder DIR/spec/BENCH/CORNER among the --out folders `outs`."""
    found = [os.path.join(o, "spec", bench, corner) for o in outs]
    found = [d for d in found if os.path.isdir(d)]
    if not found:
        sys.exit(f"no run of {bench} at {corner} in {', '.join(outs)}")
    if len(found) > 1:
        sys.exit(f"{bench} at {corner} run in more than one folder: {', '.join(found)}")
    return found[0]


def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as exc:
        sys.exit(f"{path}: {exc.strerror}")


def figures(path):
    """Every 'name = number' line of a log, as {name: float}; a name printed twice fails."""
    out = {}
    for line in read_text(path).splitlines():
        m = FIGURE.match(line.strip())
        if m:
            if m.group(1) in out:
                sys.exit(f"{path}: {m.group(1)} printed twice")
            out[m.group(1)] = float(m.group(2))
    return out


def need(figs, names, where):
    """The values of `names` in `figs`, in order; fails naming the ones missing."""
    missing = [n for n in names if n not in figs]
    if missing:
        sys.exit(f"{where}: missing {', '.join(missing[:6])}"
                 + (f" and {len(missing) - 6} more" if len(missing) > 6 else ""))
    return [figs[n] for n in names]


def netlist_kind(dirs):
    """'core array extracted' when every run simulated lakra_core_array's extracted netlist
    (the other leaves are then schematic), 'schematic' when none did; a mix fails."""
    kinds = set()
    for d in dirs:
        text = read_text(os.path.join(d, "cells.spice"))
        kinds.add("core array extracted" if EXTRACTED_MARK in text else "schematic")
    if len(kinds) != 1:
        sys.exit(f"runs mix extracted and schematic netlists: {', '.join(dirs)}")
    return kinds.pop()


def args(doc, n_min=1):
    """Command line: OUT [OUT ...] [--name RUN_NAME]. Returns (outs, run name); the name
    defaults to the --out folders' names."""
    argv = sys.argv[1:]
    name = None
    if "--name" in argv:
        i = argv.index("--name")
        if i + 1 >= len(argv):
            sys.exit(doc)
        name = argv[i + 1]
        argv = argv[:i] + argv[i + 2:]
    if len(argv) < n_min or any(a.startswith("-") for a in argv):
        sys.exit(doc)
    if name is None:
        name = "runs " + ", ".join(os.path.basename(os.path.normpath(a)) for a in argv)
    return argv, name


def save(fig, name):
    """Write the figure beside this file as NAME, a PNG of at most 256 colours (small for the
    datasheet); prints its path."""
    from io import BytesIO

    from PIL import Image

    buf = BytesIO()
    fig.savefig(buf, format="png")
    buf.seek(0)
    dst = os.path.join(os.path.dirname(os.path.abspath(__file__)), name)
    Image.open(buf).convert("RGB").quantize(colors=256).save(dst, optimize=True)
    print(dst)
