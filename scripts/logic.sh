#!/bin/sh
set -eu

cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# run one bench and print its figure, or stop on a failed compile, a failed run or a missing figure
run() {
  bench=$1
  figure=$2
  if ! iverilog -g2012 -Wall -Wno-timescale -I rtl -o "$out/$bench.vvp" "rtl/$bench.sv" rtl/foyvane_ctrl.sv > "$out/$bench.compile.log" 2>&1; then
    cat "$out/$bench.compile.log" >&2
    echo "$bench: compile failed" >&2
    exit 1
  fi
  if ! vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1; then
    cat "$out/$bench.log" >&2
    echo "$bench: simulation failed" >&2
    exit 1
  fi
  value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$out/$bench.log")
  if [ "$(printf '%s\n' "$value" | grep -c '^[0-9][0-9]*$')" -ne 1 ]; then
    cat "$out/$bench.log" >&2
    echo "$bench: no single figure $figure" >&2
    exit 1
  fi
  grep -v "^$figure = " "$out/$bench.log" | sed "s/^/$bench: /" >&2 || true
  echo "$figure = $value"
}

run foyvane_ctrl_tb failures
run foyvane_ctrl_reset_tb unknown_outputs
