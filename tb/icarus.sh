#!/usr/bin/env bash
# Runs one testbench of the sequencer in Icarus and prints the figures it names: icarus.sh TOP FIGURE...
set -euo pipefail

top=$1
shift
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sequencer/$top}
mkdir -p "$work"

if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/$top.vvp" -s "$top" \
    "$root/rtl/test_sequencer.sv" "$root/tb/$top.sv" >"$work/compile.log" 2>&1; then
  cat "$work/compile.log" >&2
  echo "$top: compilation failed" >&2
  exit 1
fi

if ! vvp -n "$work/$top.vvp" >"$work/sim.log" 2>&1; then
  tail -n 20 "$work/sim.log" >&2
  echo "$top: simulation failed" >&2
  exit 1
fi

grep '^FAIL' "$work/sim.log" | head -n 20 >&2 || true

# every figure must be there before any is printed
lines=()
for figure in "$@"; do
  line=$(grep -E "^$figure = [0-9]+$" "$work/sim.log" | tail -n 1 || true)
  if [ -z "$line" ]; then
    tail -n 20 "$work/sim.log" >&2
    echo "$top: the bench printed no $figure" >&2
    exit 1
  fi
  lines+=("$line")
done
printf '%s\n' "${lines[@]}"
