#!/usr/bin/env bash
# Counter benches in Icarus
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$work"

# Compile and run each bench
for bench in bobra_counter_tb bobra_counter_reset; do
  echo "compiling $bench"
  iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" -s "$bench" \
    "$root/benches/logic/$bench.sv" "$root/rtl/bobra_counter.sv"
  echo "running $bench"
  vvp -n "$work/$bench.vvp" | tee "$work/$bench.log"
done

# Fail a run that printed no figure
# A bench that stops early prints neither line, and signoff must not read that as no failure.
grep -Eq '^failures = [0-9]+$' "$work/bobra_counter_tb.log" \
  || { echo "bobra_counter_tb printed no failure count"; exit 1; }
grep -Eq '^reset_unknowns = [0-9]+$' "$work/bobra_counter_reset.log" \
  || { echo "bobra_counter_reset printed no unknown count"; exit 1; }
