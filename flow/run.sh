#!/usr/bin/env bash
# sar_ctrl through the stock ORFS flow for sky130hd, then OpenSTA at each corner and power with
# the routed netlist's own activity.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
cells=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd
results=$work/results/sky130hd/sar_ctrl/base
reports=$work/reports/sky130hd/sar_ctrl/base
mkdir -p "$work"
cd "$work"
start=$(date +%s)

fail() {
  echo "flow: $*"
  exit 1
}

# STOCK FLOW
# yosys, openroad and sta are the ones on PATH, not the flow's own install folder
make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_HOME="$flow_home" PDK_ROOT="$pdk_root" YOSYS_EXE="$(command -v yosys)" \
  OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" finish > flow.log 2>&1 \
  || { tail -n 40 flow.log; fail "the stock flow failed"; }
for file in "$results/6_final.v" "$results/6_final.spef" "$results/6_final.odb" \
  "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || fail "no $file"
done

# ACTIVITY OF THE ROUTED NETLIST
# The view's activity bench around the routed sar_ctrl, in the kit's functional cell models with
# a unit delay a cell.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o activity.vvp \
  "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" "$results/6_final.v" \
  "$root/rtl/orgel_split.sv" "$root/tb/logic/activity_tb.sv" > activity.compile.log 2>&1 \
  || { tail -n 20 activity.compile.log; fail "the routed netlist's activity bench did not compile"; }
vvp -n activity.vvp +vcd="$work/sar_ctrl_routed.vcd" > activity.log 2>&1 \
  || { tail -n 20 activity.log; fail "the routed netlist's activity bench did not run to its end"; }
grep -q "^activity_wrong_codes = 0$" activity.log \
  || { tail -n 5 activity.log; fail "the routed netlist converted wrong codes"; }

# STATIC TIMING, EACH CORNER ALONE
sta_run() {
  local log=$1
  shift
  env "$@" RESULTS="$results" SDC="$root/flow/sar_ctrl.sdc" \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$log" 2>&1 \
    || { tail -n 20 "$log"; fail "OpenSTA failed, see $log"; }
  if grep -E "^Error" "$log"; then
    fail "OpenSTA reported an error in $log"
  fi
}

sta_run sta_slow.log LIBERTY="$cells/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
sta_run sta_fast.log LIBERTY="$cells/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"

# POWER AT TYPICAL
sta_run sta_power.log LIBERTY="$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
  VCD="$work/sar_ctrl_routed.vcd" VCD_SCOPE=activity_tb/adc/ctrl

# FIGURES
python3 "$root/scripts/flowmeas.py" --corner slow=sta_slow.log --corner fast=sta_fast.log \
  --drc "$reports/5_route_drc.rpt" --power sta_power.log
echo "cells = $(grep -c '^ *sky130_fd_sc_hd__' "$results/6_final.v")"
echo "flow_seconds = $(( $(date +%s) - start ))"
