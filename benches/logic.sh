#!/bin/sh
set -eu

out=${SIGNOFF_DIR:-build/logic/bench}
mkdir -p "$out"

# Each testbench prints its one figure as its last line before $finish; anything else is a failed run.
run() {
  name=$1
  figure=$2
  shift 2
  iverilog -g2012 -Wall -Wno-timescale -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1 || {
    cat "$out/$name.compile.log" >&2
    echo "logic: $name does not compile" >&2
    exit 1
  }
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 || {
    tail -20 "$out/$name.log" >&2
    echo "logic: $name stopped with an error" >&2
    exit 1
  }
  line=$(grep -E "^$figure = [0-9]+\$" "$out/$name.log" || true)
  if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ] || ! grep -q '\$finish called' "$out/$name.log"; then
    tail -20 "$out/$name.log" >&2
    echo "logic: $name printed no single '$figure' line or did not finish" >&2
    exit 1
  fi
  echo "$line"
}

run logic_bench failures benches/logic_bench.sv model/cim_column_model.sv rtl/column_ctrl.sv
run logic_reset unknown_outputs benches/logic_reset.sv rtl/column_ctrl.sv
