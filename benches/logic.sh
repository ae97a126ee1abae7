#!/usr/bin/env bash
# logic bench: the controller's self-checking Verilator bench with the cases in tests/cases
# (conversions and power-down), the timed enable-pulse test and the reset test in Icarus.
# Prints two figures:
#   failures        failed cases, summed over the Verilator bench at WAKE_CYCLES = 1 (the
#                   whole-channel conversion benches' build), 5 (a short wake, so every
#                   boundary is near) and the product's default, and the timed Icarus test at 5
#                   and at the default; one row (logic_bench) gates them all. Each run's count
#                   goes to stderr.
#   reset_unknowns  unknown output bits in and after reset (Icarus), enable low and high.
# Exits non-zero if a simulator fails to build or run, or a run prints no figure. One thread
# for each simulator, one simulator at a time.
set -euo pipefail
root=$(pwd)
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"
cd "$work"
rtl="$root/rtl/lakra_ctrl.sv"

# figure NAME LOG: the value of the line "NAME = N" in LOG, or exit
figure() {
  local line
  line=$(grep -E "^$1 = [0-9]+\$" "$2") || { cat "$2" >&2; echo "no $1 line in $2" >&2; exit 1; }
  echo "${line##* = }"
}

total=0
for w in 1 5 default; do
  gw=(); [ "$w" = default ] || gw=("-GWAKE_CYCLES=$w")
  rm -rf "vl_$w" && mkdir "vl_$w"
  verilator --binary --timing --build-jobs 1 -Wno-ZERODLY --top-module lakra_ctrl_tb "${gw[@]}" \
    --Mdir "vl_$w" -o tb "$rtl" "$root/rtl/tb/lakra_ctrl_tb.sv" > "verilator_$w.log" 2>&1 \
    || { cat "verilator_$w.log" >&2; exit 1; }
  "./vl_$w/tb" +cases="$root/tests/cases/ctrl_cases.txt" \
    +power="$root/tests/cases/ctrl_power_cases.txt" > "tb_$w.log" 2>&1 \
    || { cat "tb_$w.log" >&2; exit 1; }
  grep -E '^FAIL' "tb_$w.log" >&2 || true
  f=$(figure failures "tb_$w.log")
  c=$(figure cases "tb_$w.log")
  echo "cases at WAKE_CYCLES $w: $c, failures $f" >&2
  total=$((total + f))
done

for w in 5 default; do
  pw=(); [ "$w" = default ] || pw=("-Plakra_ctrl_timed_tb.WAKE_CYCLES=$w")
  iverilog -g2012 "${pw[@]}" -o "timed_$w.vvp" "$rtl" "$root/rtl/tb/lakra_ctrl_timed_tb.sv" \
    > "iverilog_timed_$w.log" 2>&1 || { cat "iverilog_timed_$w.log" >&2; exit 1; }
  vvp -n "timed_$w.vvp" > "timed_$w.log" 2>&1 || { cat "timed_$w.log" >&2; exit 1; }
  grep -E '^FAIL' "timed_$w.log" >&2 || true
  f=$(figure failures "timed_$w.log")
  c=$(figure cases "timed_$w.log")
  echo "timed cases at WAKE_CYCLES $w: $c, failures $f" >&2
  total=$((total + f))
done
echo "failures = $total"

iverilog -g2012 -o reset.vvp "$rtl" "$root/rtl/tb/lakra_ctrl_reset_tb.sv" \
  > iverilog.log 2>&1 || { cat iverilog.log >&2; exit 1; }
vvp -n reset.vvp > reset.log 2>&1 || { cat reset.log >&2; exit 1; }
r=$(figure reset_unknowns reset.log)
echo "reset_unknowns = $r"
