#!/bin/sh
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
log=$work/logic.log

command -v iverilog >/dev/null || { echo "logic: iverilog is not on PATH" >&2; exit 2; }
command -v vvp >/dev/null || { echo "logic: vvp is not on PATH" >&2; exit 2; }

iverilog -g2012 -Wall -Wno-timescale -o "$work/logic.vvp" \
  "$root/benches/logic_tb.sv" "$root"/rtl/*.sv

# vvp exits 0 after some runtime errors, so the figures must also be there
status=0
vvp -n "$work/logic.vvp" > "$log" 2>&1 || status=$?
cat "$log"
if [ "$status" -ne 0 ]; then
  echo "logic: the simulation exited with status $status" >&2
  exit 1
fi
for figure in failures unknown_after_reset; do
  if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$log")" -ne 1 ]; then
    echo "logic: the simulation did not print $figure exactly once" >&2
    exit 1
  fi
done
