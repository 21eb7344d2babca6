#!/usr/bin/env bash
# Rotation logic through the stock OpenROAD flow, then timed one Liberty corner at a time
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

fail() { echo "error: $*" >&2; exit 1; }

for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"

platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$work/results/ihp-sg13g2/rotation/base"
reports="$work/reports/ihp-sg13g2/rotation/base"
logs="$work/logs/ihp-sg13g2/rotation/base"
timing="$work/timing"

# fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$timing"
mkdir -p "$timing"

# flow, synthesis to final report
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "the flow failed (flow.log)"; }
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# one Liberty corner per session, routed parasitics, 5% derate
for corner in slow:sg13g2_stdcell_slow_1p08V_125C typ:sg13g2_stdcell_typ_1p20V_25C fast:sg13g2_stdcell_fast_1p32V_m40C; do
  name="${corner%%:*}"
  FLOW_CORNER="$name" FLOW_LIBERTY="$platform/lib/${corner#*:}.lib" \
  FLOW_ODB="$results/6_final.odb" FLOW_SPEF="$results/6_final.spef" \
  FLOW_SDC="$root/flow/rotation.sdc" FLOW_REPORTS="$timing" \
    openroad -no_init -exit -threads 2 "$root/flow/timing.tcl" > "$timing/$name.log" 2>&1 \
    || { tail -n 20 "$timing/$name.log" >&2; fail "timing at $name failed"; }
done

# KLayout DRC on one thread. Density rules are left out: the block is filled with the chip.
klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$timing/drc.lyrdb" \
  -rd threads=1 -rd densityRules=false -r "$platform/drc/sg13g2_minimal.lydrc" \
  > "$timing/drc.log" 2>&1 || { tail -n 20 "$timing/drc.log" >&2; fail "KLayout DRC failed"; }

cd "$root"
python3 -m fogquadsdm.flowreport "$timing" "$logs/5_2_route.log" "$reports/5_route_drc.rpt" "$timing/drc.lyrdb"
