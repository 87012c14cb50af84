#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=${RETIMER_BUILD:-$root/build/rtl}
mkdir -p "$out"

if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/retimer_tb.vvp" \
    "$root/rtl/petrel_retimer.sv" "$root/tb/retimer_tb.sv"; then
  echo "retimer bench did not compile"
  echo "0 passed, 1 failed"
  exit 1
fi

vvp -n "$out/retimer_tb.vvp" "$@" > "$out/retimer_tb.log" 2>&1
status=$?
grep -v '\$finish called' "$out/retimer_tb.log" | grep -v '^[0-9]* passed, [0-9]* failed$'
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/retimer_tb.log" | tail -n 1)

# a run that stops before its summary counts as one failed check
if [ $status -ne 0 ] || [ -z "$summary" ]; then
  echo "retimer bench did not finish (vvp status $status)"
  echo "0 passed, 1 failed"
  exit 1
fi

echo "$summary"
failed=${summary#*, }
failed=${failed% failed}
[ "$failed" -eq 0 ]
