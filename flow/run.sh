#!/usr/bin/env bash
# Counter through the OpenROAD flow
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
platform_lib="${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2/lib"
results="$work/results/ihp-sg13g2/bobra_counter/base"
python="${PYTHON:-python3}"

# Check the tools
for tool in openroad yosys sta klayout; do
  command -v "$tool" > /dev/null || { echo "flow: missing tool $tool"; exit 1; }
done

# Start from an empty run
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work"

# Run each stage of the stock flow
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      NUM_CORES=1 "$stage" >> "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow: $stage failed"
    exit 1
  fi
done

# Time the final design at each corner
for corner in slow fast; do
  echo "flow: timing at $corner"
  case $corner in
    slow) liberty="$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) liberty="$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  TIMING_CORNER=$corner TIMING_LIBERTY="$liberty" TIMING_NETLIST="$results/6_final.v" \
    TIMING_SPEF="$results/6_final.spef" TIMING_SDC="$root/flow/constraint.sdc" \
    sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$corner.rpt" 2>&1 \
    || { cat "$work/timing_$corner.rpt"; echo "flow: timing at $corner failed"; exit 1; }
done

# Figures from the reports
"$python" "$root/scripts/flow_figures.py" "$work/logs/ihp-sg13g2/bobra_counter/base/5_2_route.json" \
  "$work/reports/ihp-sg13g2/bobra_counter/base/5_route_drc.rpt" "$work/timing_slow.rpt" "$work/timing_fast.rpt"
