#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2
export PROJECT_ROOT=$root
export VERILOG_FILES=${VERILOG_FILES:-$root/rtl/lo_cal.sv}
# Yosys's abc needs a writable temporary folder.
export TMPDIR=/tmp

fail() {
  echo "flow: $*" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile under FLOW_HOME"
[ -f "$VERILOG_FILES" ] || fail "no RTL at $VERILOG_FILES"
command -v sta > /dev/null || fail "no sta on the path"

# fresh run folders
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# stock flow
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the ORFS flow failed, see $work/flow.log"
fi

logs=$work/logs/ihp-sg13g2/lo_cal/base
reports=$work/reports/ihp-sg13g2/lo_cal/base
results=$work/results/ihp-sg13g2/lo_cal/base
for file in "$results/6_final.v" "$results/6_final.spef"; do
  [ -s "$file" ] || fail "the flow left no $file"
done

# timing at each corner alone
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! LIBERTY=$liberty NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
      SDC=$root/flow/constraint.sdc DERATED_SDC=$work/sta_$corner.sdc \
      sta -no_init -no_splash -exit "$root/scripts/flow_sta.tcl" \
      > "$work/sta_$corner.rpt" 2>&1; then
    tail -n 20 "$work/sta_$corner.rpt" >&2
    fail "OpenSTA failed at the $corner corner"
  fi
done

# figures
"$root/build/venv/bin/python" "$root/scripts/flow_report.py" \
  --route-log "$logs/5_2_route.log" --route-drc "$reports/5_route_drc.rpt" \
  --sta slow "$work/sta_slow.rpt" --sta fast "$work/sta_fast.rpt"
