#!/usr/bin/env bash
# Closed loop at one corner with blocks swapped from behavioural to transistors,
# one step at a time. Needs the header and cells of a loop bench run folder, such as
# the one `signoff sim signoff/sacpll.toml loop --corner typical` leaves.
set -euo pipefail
run=${1:-build/signoff/sacpll.sim.loop/spec/loop/typical}
out=${2:-build/loop_swaps}
[ -f "$run/header.spice" ] && [ -f "$run/cells.spice" ] || { echo "no header or cells in $run" >&2; exit 1; }

stages=(
  "behavioural:bias,pfd,cp,vco,div,buf"
  "pfd:bias,cp,vco,div,buf"
  "pfd_cp_bias:vco,div,buf"
  "pfd_cp_bias_div_buf:vco"
)
pids=()
for stage in "${stages[@]}"; do
  name=${stage%%:*}
  mkdir -p "$out/$name"
  .venv/bin/python -m benches.pll_bench loop --full --behavioural "${stage#*:}" --run-folder "$run" --out "$out/$name" \
    > "$out/$name/figures.txt" 2> "$out/$name/bench.log" &
  pids+=($!)
done
status=0
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
for stage in "${stages[@]}"; do
  name=${stage%%:*}
  echo "== transistors: $name (behavioural: ${stage#*:})"
  cat "$out/$name/figures.txt"
done
exit $status
