#!/usr/bin/env bash
# flow bench: lakra_ctrl through the stock ORFS sky130hd flow (CORNERS = slow fast), then the
# routed design timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with
# a 5% derate. Prints setup_slack_ns and hold_slack_ns (worst over both corners) and
# route_violations (the detailed router's count). Any failed step exits non-zero.
set -euo pipefail
root=$(pwd)
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
cd "$work"
export LAKRA_ROOT="$root" TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="${NUM_CORES:-2}" \
  WORK_HOME="$work" > flow.log 2>&1 || { tail -40 flow.log >&2; exit 1; }
res="$work/results/sky130hd/lakra_ctrl/base"
odb="$res/6_final.odb"; spef="$res/6_final.spef"
[ -f "$odb" ] && [ -f "$spef" ] || { echo "flow left no 6_final.odb/.spef" >&2; exit 1; }
drc=$(python3 -c "import json,sys; print(json.load(open(sys.argv[1]))['detailedroute__route__drc_errors'])" \
      "$work/logs/sky130hd/lakra_ctrl/base/5_2_route.json") || { echo "no violation count from the router" >&2; exit 1; }
[[ "$drc" =~ ^[0-9]+$ ]] || { echo "violation count unreadable: $drc" >&2; exit 1; }
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
worst_setup=""; worst_hold=""
for c in ss_100C_1v60 ff_n40C_1v95; do
  out=$(ODB="$odb" SPEF="$spef" SDC="$root/flow/lakra_ctrl.sdc" LIB="$lib/sky130_fd_sc_hd__$c.lib" \
        openroad -no_init -exit "$root/flow/sta.tcl" 2>&1) || { echo "$out" >&2; exit 1; }
  echo "$out" > "sta_$c.log"
  s=$(echo "$out" | awk '/^setup_slack_ns/{print $2}'); h=$(echo "$out" | awk '/^hold_slack_ns/{print $2}')
  [[ -n "$s" && -n "$h" ]] || { echo "$out" >&2; echo "no slack at $c" >&2; exit 1; }
  worst_setup=$(python3 -c "print(min(x for x in [$s, ${worst_setup:-1e9}]))")
  worst_hold=$(python3 -c "print(min(x for x in [$h, ${worst_hold:-1e9}]))")
done
echo "setup_slack_ns = $worst_setup"
echo "hold_slack_ns = $worst_hold"
echo "route_violations = $drc"
