#!/usr/bin/env bash
# The logic's bench: the view's self-checking bench, the reset test and the activity dump, in Icarus.
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}
mkdir -p "$work"
cd "$work" || exit 1
work=$(pwd)  # absolute, so the checks after the runs find their files

status=0

# COMPILE AND RUN
# run NAME FILES...: compile into the work folder, run there, keep the log. A bench that counts
# failed checks still ends normally; its count is the figure.
run() {
  local name=$1
  shift
  if ! "$iverilog" -g2012 -o "$name.vvp" "$@" > "$name.compile.log" 2>&1; then
    cat "$name.compile.log"
    echo "logic: $name did not compile"
    status=1
    return
  fi
  if ! "$vvp" -n "$name.vvp" > "$name.log" 2>&1; then
    tail -n 20 "$name.log"
    echo "logic: $name did not run to its end"
    status=1
  fi
}

run orgel_split_tb "$root/rtl/clock_gate.sv" "$root/rtl/sar_ctrl.sv" "$root/rtl/orgel_split.sv" \
  "$root/tb/logic/orgel_split_tb.sv"
run sar_ctrl_reset_tb "$root/rtl/clock_gate.sv" "$root/rtl/sar_ctrl.sv" "$root/tb/logic/sar_ctrl_reset_tb.sv"
run activity_tb "$root/rtl/clock_gate.sv" "$root/rtl/sar_ctrl.sv" "$root/rtl/orgel_split.sv" "$root/tb/logic/activity_tb.sv"

# FIGURES
# figure LOG NAME: print "NAME = N" from the log, or fail
figure() {
  local line
  line=$(grep -E "^$2 = [0-9.]+\$" "$1.log" 2>/dev/null | tail -n 1)
  if [ -z "$line" ]; then
    echo "logic: no line '$2 = N' in $1.log"
    status=1
  else
    echo "$line"
  fi
}

figure orgel_split_tb checks
figure orgel_split_tb first_code_cycles
figure orgel_split_tb failures
figure sar_ctrl_reset_tb looks
figure sar_ctrl_reset_tb start_mismatches
figure sar_ctrl_reset_tb x_outputs
figure activity_tb activity_wrong_codes

[ -s "$work/sar_ctrl_activity.vcd" ] || { echo "logic: no activity dump"; status=1; }
exit $status
