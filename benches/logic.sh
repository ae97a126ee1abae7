#!/usr/bin/env bash
# logic bench: the controller's self-checking Verilator bench with the cases in tests/cases,
# and its reset test in Icarus. Prints failures and reset_unknowns; exits non-zero if either
# simulator fails to build or run, or prints no figure.
set -euo pipefail
root=$(pwd)
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"
cd "$work"
rm -rf vl && mkdir vl
verilator --binary --timing -Wno-ZERODLY --top-module lakra_ctrl_tb \
  --Mdir vl -o tb "$root/rtl/lakra_ctrl.sv" "$root/rtl/tb/lakra_ctrl_tb.sv" > verilator.log 2>&1 \
  || { cat verilator.log >&2; exit 1; }
./vl/tb +cases="$root/tests/cases/ctrl_cases.txt" > tb.log 2>&1 || { cat tb.log >&2; exit 1; }
grep -E '^FAIL' tb.log >&2 || true
f=$(grep -E '^failures = [0-9]+$' tb.log) || { cat tb.log >&2; echo "no failures line" >&2; exit 1; }
echo "$f"
iverilog -g2012 -o reset.vvp "$root/rtl/lakra_ctrl.sv" "$root/rtl/tb/lakra_ctrl_reset_tb.sv" \
  > iverilog.log 2>&1 || { cat iverilog.log >&2; exit 1; }
vvp -n reset.vvp > reset.log 2>&1 || { cat reset.log >&2; exit 1; }
r=$(grep -E '^reset_unknowns = [0-9]+$' reset.log) || { cat reset.log >&2; echo "no reset line" >&2; exit 1; }
echo "$r"
