#!/usr/bin/env bash
# env_if through the stock OpenROAD flow on ihp-sg13g2; prints its worst slack and the router's violations
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-$root/build/flow}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run_flow: no ORFS Makefile under FLOW_HOME='${FLOW_HOME:-}'" >&2
  exit 1
fi
flow_home=$(cd "$FLOW_HOME" && pwd -P)
mkdir -p "$out"
out=$(cd "$out" && pwd -P)
case "$out/" in
  "$flow_home"/*) echo "run_flow: $out lies inside FLOW_HOME" >&2; exit 1 ;;
esac

# Every run starts from synthesis, because make keeps stages older than the RTL or the SDC
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
cd "$out"

orfs=(make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out")
if ! "${orfs[@]}" finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "run_flow: the flow failed, see $out/flow.log" >&2
  exit 1
fi
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=7_slack > slack.log 2>&1; then
  tail -n 30 slack.log >&2
  echo "run_flow: the slack report failed, see $out/slack.log" >&2
  exit 1
fi

python3 "$root/tools/flow_figures.py" \
  --slack "$out/reports/ihp-sg13g2/env_if/base/7_slack.rpt" \
  --route-log "$out/logs/ihp-sg13g2/env_if/base/5_2_route.log"
