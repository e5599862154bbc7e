#!/usr/bin/env bash
# Murdac logic flow
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
[ -f "$FLOW_HOME/Makefile" ] \
  || { echo "error: FLOW_HOME does not name the OpenROAD flow (its Makefile is missing)" >&2; exit 1; }
[ -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] \
  || { echo "error: no sky130_fd_sc_hd Liberty under PDK_ROOT=${PDK_ROOT:-}" >&2; exit 1; }

# Keep to two cores, because the machine is shared
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES=2)
results="$work/orfs/results/sky130hd/murdac_select/base"
reports="$work/orfs/reports/sky130hd/murdac_select/base"
logs="$work/orfs/logs/sky130hd/murdac_select/base"

# Read each corner's one Liberty file from the configuration
library() {
  "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: *//p" | sed 's/ *$//'
}
slow_lib="$(library SLOW_LIB_FILES)"
fast_lib="$(library FAST_LIB_FILES)"
typical_lib="$(library LIB_FILES)"
for lib in "$slow_lib" "$fast_lib" "$typical_lib"; do
  [[ "$lib" != *" "* && -f "$lib" ]] \
    || { echo "error: the flow configuration gives '$lib', not one Liberty file" >&2; exit 1; }
done

# Run the stock flow from scratch
rm -rf "$work/orfs"
echo "flow: running the stock OpenROAD flow into $work/orfs"
start=$SECONDS
if ! "${orfs[@]}" >"$work/orfs.log" 2>&1; then
  tail -n 30 "$work/orfs.log" >&2
  echo "error: the stock flow failed, see $work/orfs.log" >&2
  exit 1
fi
echo "flow: stock flow took $((SECONDS - start)) s of wall time"

# Time the routed design one corner at a time
export MURDAC_RESULTS="$results" MURDAC_SDC="$root/flow/murdac_select.sdc"
for corner in slow fast; do
  lib_name="${corner}_lib"
  echo "flow: timing at the $corner corner"
  MURDAC_CORNER=$corner MURDAC_LIB="${!lib_name}" MURDAC_REPORT="$work/timing_$corner.rpt" \
    openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" >"$work/timing_$corner.log" 2>&1 \
    || { tail -n 20 "$work/timing_$corner.log" >&2; echo "error: timing at $corner failed" >&2; exit 1; }
done

# Report power, cells and antennas at the typical corner
echo "flow: power at the typical corner"
MURDAC_CORNER=typical MURDAC_LIB="$typical_lib" MURDAC_REPORT="$work/power_typical.rpt" \
  MURDAC_ANTENNAS="$work/antennas.rpt" \
  openroad -exit -no_init -threads 1 "$root/flow/power.tcl" >"$work/power.log" 2>&1 \
  || { tail -n 20 "$work/power.log" >&2; echo "error: the power report failed" >&2; exit 1; }

# Give the tools' CPU time, user then system
times >"$work/times.txt"
echo "flow: CPU time $(tail -n 1 "$work/times.txt"), wall time $SECONDS s"

python3 "$root/tools/flow_report.py" \
  --timing "slow=$work/timing_slow.rpt" --timing "fast=$work/timing_fast.rpt" \
  --power "$work/power_typical.rpt" --route-metrics "$logs/5_2_route.json" --drc "$reports/5_route_drc.rpt"
