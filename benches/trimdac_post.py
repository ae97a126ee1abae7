"""trimdac post script: reads the deck's per-code currents from $SIGNOFF_DIR/run.log and
prints range_pct, step_max_pct and step_min_pct (lakra_bench.dac_figures). Exits non-zero,
printing no figure, if any code is missing, invalid, garbled or repeated."""
import os
import sys

from lakra_bench import BenchError, dac_currents, dac_figures, print_figures


def main():
    path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    with open(path) as f:
        s = dac_currents(f.read().splitlines())
    print_figures(dac_figures(s))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as exc:
        print(f"trimdac: {exc}", file=sys.stderr)
        sys.exit(1)
