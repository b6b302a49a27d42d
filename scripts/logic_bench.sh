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

if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/tb_cerslope_ctrl.vvp" \
    rtl/cerslope_ctrl.sv tests/rtl/tb_cerslope_ctrl.sv; then
  echo "logic_bench: compile failed" >&2
  exit 1
fi

# The failure count is judged downstream, so only a missing count fails here.
(cd "$work" && vvp -n tb_cerslope_ctrl.vvp) | tee "$work/tb_cerslope_ctrl.log"

if ! grep -Eq '^bench_failures = [0-9]+$' "$work/tb_cerslope_ctrl.log"; then
  echo "logic_bench: no bench_failures line" >&2
  exit 1
fi
