#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

test -n "${FLOW_HOME:-}" || { echo "FLOW_HOME is not set" >&2; exit 1; }
test -n "${PDK_ROOT:-}" || { echo "PDK_ROOT is not set" >&2; exit 1; }

# Every run starts empty, so no report can outlive its inputs.
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  finish >"$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
}

python3 "$root/flow/reports.py" "$work" --root "$root"
