#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow}")

# a fresh run folder, because make would keep stale stages
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
mkdir -p "$out"

status=0
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2 \
  OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
  finish > "$out/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 40 "$out/flow.log" >&2
  echo "flow: ORFS stopped with status $status, log in $out/flow.log" >&2
  exit "$status"
fi
