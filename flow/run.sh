#!/usr/bin/env bash
# cal_fsm through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
export LISTUNE_ROOT=$root

# Start from an empty work folder so that no stale report is read
rm -rf "$work"
mkdir -p "$work"
cd "$work"

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# Synthesise, place, build the clock tree and route
echo "flow: running the stock flow in $work" >&2
"${flow[@]}" finish > flow.log 2>&1 || { tail -40 flow.log >&2; echo "flow: the flow failed" >&2; exit 1; }

# Time the routed design at the slow and fast corners
echo "flow: timing the routed design" >&2
results=$("${flow[@]}" -s print-RESULTS_DIR | sed -n 's/^RESULTS_DIR: //p')
slow_libs=$("${flow[@]}" -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')
fast_libs=$("${flow[@]}" -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p')
RESULTS_DIR=$results SLOW_LIB_FILES=$slow_libs FAST_LIB_FILES=$fast_libs \
    openroad -exit -no_init "$root/flow/timing.tcl" > timing.log 2>&1 \
    || { tail -40 timing.log >&2; echo "flow: timing failed" >&2; exit 1; }

# Read the figures
python3 "$root/tools/flowreport.py" --work "$work"
