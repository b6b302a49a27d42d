#!/usr/bin/env bash
# RTL testbench of the conversion control (Icarus)
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/logic"

for tool in iverilog vvp yosys make; do
  if ! command -v "$tool" >/dev/null; then
    echo "logic_bench: $tool not found" >&2
    exit 2
  fi
done

mkdir -p "$work"
cd "$root"

# testbench, then the reset test on the RTL and on the gate netlist
# The figures are judged downstream, so only a missing figure fails here.
# An unknown in an RTL if-condition reads as false, so only the gate
# netlist shows an unknown comparator sample reaching the result.
cells="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

run() {
  local bench=$1 figure=$2 log=$3
  shift 3
  if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/$log.vvp" "$@" "tests/rtl/$bench.sv" \
      > "$work/$log.compile.log" 2>&1; then
    cat "$work/$log.compile.log" >&2
    echo "logic_bench: $log does not compile" >&2
    return 1
  fi
  (cd "$work" && vvp -n "$log.vvp") > "$work/$log.log"
  if ! grep -Eq "^$figure = [0-9]+\$" "$work/$log.log"; then
    cat "$work/$log.log"
    echo "logic_bench: $log printed no $figure line" >&2
    return 1
  fi
  grep -Ev "^$figure = " "$work/$log.log"
}

rtl="rtl/cerslope_sync.sv rtl/cerslope_ctrl.sv"
run tb_cerslope_ctrl bench_failures tb_cerslope_ctrl $rtl || exit 1
run tb_cerslope_reset reset_unknowns tb_cerslope_reset_rtl $rtl || exit 1

if ! make --no-print-directory -s build/ctrl/cerslope_ctrl_syn.v > "$work/synth.log" 2>&1; then
  cat "$work/synth.log" >&2
  echo "logic_bench: synthesis failed" >&2
  exit 1
fi
# The cell models' specify blocks are left out, so Icarus warns on them only.
run tb_cerslope_reset reset_unknowns tb_cerslope_reset_gates -gno-specify \
    "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" build/ctrl/cerslope_ctrl_syn.v || exit 1

failures=$(sed -n 's/^bench_failures = //p' "$work/tb_cerslope_ctrl.log")
rtl_unknowns=$(sed -n 's/^reset_unknowns = //p' "$work/tb_cerslope_reset_rtl.log")
gate_unknowns=$(sed -n 's/^reset_unknowns = //p' "$work/tb_cerslope_reset_gates.log")
echo "bench_failures = $failures"
echo "reset_unknowns_rtl = $rtl_unknowns"
echo "reset_unknowns_gates = $gate_unknowns"
echo "reset_unknowns = $((rtl_unknowns + gate_unknowns))"
