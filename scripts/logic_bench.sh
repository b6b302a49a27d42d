#!/usr/bin/env bash
# RTL testbench of the conversion control (Icarus)
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/logic"

for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null; then
    echo "logic_bench: $tool not found" >&2
    exit 2
  fi
done

mkdir -p "$work"
cd "$root"

# testbench, then the reset test
# The figures are judged downstream, so only a missing figure fails here.
run() {
  local bench=$1 figure=$2
  if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" \
      rtl/cerslope_sync.sv rtl/cerslope_ctrl.sv "tests/rtl/$bench.sv"; then
    echo "logic_bench: $bench does not compile" >&2
    return 1
  fi
  (cd "$work" && vvp -n "$bench.vvp") | tee "$work/$bench.log"
  if ! grep -Eq "^$figure = [0-9]+\$" "$work/$bench.log"; then
    echo "logic_bench: $bench printed no $figure line" >&2
    return 1
  fi
}

run tb_cerslope_ctrl bench_failures || exit 1
run tb_cerslope_reset reset_unknowns || exit 1
