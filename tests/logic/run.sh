#!/bin/sh
# Logic bench in Verilator and reset test in Icarus; exits non-zero on any failure.
# Usage: run.sh [logic|reset], both when no argument is given.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${LOGIC_BUILD:-$root/build/logic}
mkdir -p "$out"
status=0
which=${1:-both}

# LOGIC BENCH
if [ "$which" = reset ]; then
  :
elif verilator --binary --timing --timescale 1ns/1ps --top-module tb_cal_search \
    -Mdir "$out/obj" "$root/rtl/cal_search.sv" "$root/tests/logic/tb_cal_search.sv" \
    > "$out/verilator.log" 2>&1; then
  "$out/obj/Vtb_cal_search" > "$out/logic.log" 2>&1 || status=1
  grep -v '^- ' "$out/logic.log"
  grep -q '^failures = 0$' "$out/logic.log" || status=1
else
  cat "$out/verilator.log"
  echo "failures = 1"
  status=1
fi

# RESET TEST
if [ "$which" = logic ]; then
  :
elif iverilog -g2012 -o "$out/reset.vvp" "$root/rtl/cal_search.sv" \
    "$root/tests/logic/tb_reset.sv" > "$out/iverilog.log" 2>&1; then
  vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1 || status=1
  grep -v 'finish called' "$out/reset.log"
  grep -q '^unknown_outputs = 0$' "$out/reset.log" || status=1
else
  cat "$out/iverilog.log"
  echo "unknown_outputs = 11"
  status=1
fi

exit $status
