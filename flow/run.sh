#!/bin/bash
# piro_logic through ORFS's stock flow on sky130hd, then its slack at each library corner
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

results=$work/results/sky130hd/piro_logic/base
logs=$work/logs/sky130hd/piro_logic/base

# With --report, only the timing of a finished run is taken again.
if [ "${1:-}" != "--report" ]; then
  rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
  mkdir -p "$work"

  # The stock target 'finish' also streams the GDS, which nothing here reads, so the run
  # stops at the final report and its extraction.
  start=$(date +%s)
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      "$logs/6_report.log" "$results/6_final.sdc" > "$work/orfs.log" 2>&1; then
    tail -n 40 "$work/orfs.log"
    echo "flow: ORFS failed, see $work/orfs.log" >&2
    exit 1
  fi
  echo "wall_s = $(( $(date +%s) - start ))" > "$work/time.txt"
fi

lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
  case $corner in
    slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  if ! LIB=$lib RESULTS=$results openroad -no_init -no_splash -threads 2 -exit "$root/flow/report.tcl" \
      > "$work/sta_$corner.log" 2>&1; then
    tail -n 20 "$work/sta_$corner.log"
    echo "flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done

cd "$root"
python3 -m piro.flow_report "$work"
