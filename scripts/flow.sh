#!/bin/sh
# OpenROAD flow of the conversion control, then its slack and route figures
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export FLOW_HOME
work="$root/build/flow"
logs=${SIGNOFF_DIR:-$work}
design=ihp-sg13g2/cerslope_ctrl/base
results="$work/results/$design"
platform_lib="$FLOW_HOME/platforms/ihp-sg13g2/lib"

fail() {
  echo "flow: $*" >&2
  exit 1
}

for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in $FLOW_HOME"
make --no-print-directory -s build/venv/.done || fail "no Python environment"

# flow from the RTL
# The flow's lvs target fails as installed, so it is not run. MAKEFLAGS is
# dropped so that a calling make passes none of its own options to ORFS.
rm -rf "$work"
mkdir -p "$work" "$logs"
start=$(date +%s)
if ! (cd "$work" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" finish) > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  fail "the flow stopped, see build/flow/flow.log"
fi
echo "flow: routed in $(( $(date +%s) - start )) s"
for file in 6_final.odb 6_final.gds 6_final.spef; do
  [ -s "$results/$file" ] || fail "$file was not written"
done

# timing, one corner a session
# The Liberty is the platform's own, as the flow's CORNERS used it. The flow
# extracts one RC corner, so both Liberty corners read the same SPEF.
for corner in slow fast; do
  case $corner in
    slow) liberty="$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) liberty="$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  FLOW_ODB="$results/6_final.odb" FLOW_SPEF="$results/6_final.spef" \
  FLOW_SDC="$root/flow/constraint.sdc" FLOW_LIBERTY="$liberty" \
    openroad -no_init -no_splash -threads 1 -exit flow/sta.tcl \
    > "$logs/flow_sta_$corner.log" 2>&1 || fail "timing at the $corner corner stopped, see $logs/flow_sta_$corner.log"
done

# figures
build/venv/bin/python -m cerslope.flow_figures \
  --slow "$logs/flow_sta_slow.log" --fast "$logs/flow_sta_fast.log" \
  --route "$work/logs/$design/5_2_route.json" --drc "$work/reports/$design/5_route_drc.rpt"
