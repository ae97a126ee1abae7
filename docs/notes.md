# Lakra design notes: failures met, with cause and fix

Each entry: what was run, what failed, why, and what changed.

## Controller (rtl/lakra_ctrl.sv)

- **Code wrapped to 0 for a trip in the last count.** Run: the logic bench
  (benches/logic.sh, Verilator, tests/cases/ctrl_cases.txt) on the first cut. Case trip = 256.5
  cycles gave code 0, expected 255. Cause: the trip is seen at count 258 = 256 + latency, and
  8'(258 - 2) truncates 256 to 0, the same wrap that the design review's R4 found at the bottom.
  Fix: a ceiling at 255 beside the floor at 0. The planted fault
  tests/faults/ctrl_code_wrap.patch puts the bug back and the logic bench catches it.
- **vlnggen made no named library from .sv files.** Run: `ngspice vlnggen lakra_cosim.sv
  lakra_ctrl.sv`. It names its output after the first file ending in .v, and with none it
  wrote a library called `.so`. Fix: the Makefile copies the sources to build/cosim/*.v first.
