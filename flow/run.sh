#!/usr/bin/env bash
# Places and routes the sequencer with the stock OpenROAD flow, then times it at each corner alone.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"

platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base

# place and route
# Each run starts from synthesis, because make would keep the results of an older RTL.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" NUM_CORES=1 >"$work/flow.log" 2>&1); then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed" >&2
  exit 1
fi

for file in 6_final.v 6_final.spef 6_final.odb 6_final.gds; do
  [ -s "$results/$file" ] || { echo "flow: $results/$file is missing" >&2; exit 1; }
done

# timing, one corner at a time
sta_logs=()
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C; do
  name=${corner%%:*}
  if ! STA_LIBERTY=$platform/lib/${corner#*:}.lib STA_NETLIST=$results/6_final.v \
      STA_SDC=$root/flow/constraint.sdc STA_SPEF=$results/6_final.spef \
      sta -no_init -exit "$root/flow/sta.tcl" >"$work/sta_$name.log" 2>&1; then
    tail -n 20 "$work/sta_$name.log" >&2
    echo "flow: OpenSTA failed at the $name corner" >&2
    exit 1
  fi
  sta_logs+=(--sta "$work/sta_$name.log")
done

python3 "$root/flow/figures.py" --route-metrics "$logs/5_2_route.json" \
  --drc-report "$reports/5_route_drc.rpt" "${sta_logs[@]}"
