#!/bin/bash
# run.sh [WORK]: the slice's logic through the kit's stock flow, from a clean WORK (build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
cores=${NUM_CORES:-4}
top=$root/flow/config.mk

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: no stock flow at FLOW_HOME"; exit 1; }
orfs() { make -f "$FLOW_HOME/Makefile" WORK_HOME="$work" NUM_CORES="$cores" "$@"; }
list() { orfs DESIGN_CONFIG="$1" "print-$2" | sed -n "s/^$2: //p"; }

rm -rf "${work:?}"/*

# Each level's log must show every view it times read at its own corner, and none at the other.
check_views() {
  local level=$1 slow=$2 fast=$3 logs=$work/logs/asap7/$4/base found=0
  for log in "$logs"/[2-6]_*.log; do
    grep -q "^read_liberty " "$log" || continue
    found=1
    for file in $slow; do
      grep -qxF "read_liberty -corner slow $file" "$log" || { echo "run.sh: $level: $(basename "$log") did not read $file at slow"; exit 1; }
      ! grep -qxF "read_liberty -corner fast $file" "$log" || { echo "run.sh: $level: $(basename "$log") read $file at fast"; exit 1; }
    done
    for file in $fast; do
      grep -qxF "read_liberty -corner fast $file" "$log" || { echo "run.sh: $level: $(basename "$log") did not read $file at fast"; exit 1; }
      ! grep -qxF "read_liberty -corner slow $file" "$log" || { echo "run.sh: $level: $(basename "$log") read $file at slow"; exit 1; }
    done
  done
  [ "$found" = 1 ] || { echo "run.sh: $level: no log read any Liberty"; exit 1; }
  echo "run.sh: $level: every view read at its own corner"
}

wc_libs=$(list "$top" WC_NLDM_LIB_FILES)
bc_libs=$(list "$top" BC_NLDM_LIB_FILES)
[ -n "$wc_libs" ] && [ -n "$bc_libs" ] || { echo "run.sh: the platform gives no WC or BC list"; exit 1; }

# blocks, through the top's BLOCKS
orfs DESIGN_CONFIG="$top" build_macros
for block in dq_lane byte_ctl; do
  results=$work/results/asap7/phy_slice_$block/base
  for corner in slow fast; do
    test -s "$results/${block}_$corner.lib" || { echo "run.sh: $block has no $corner view"; exit 1; }
  done
  # The block rule names a typical view, which a run with CORNERS does not write; the top's synthesis
  # at WC reads the slow view under that name.
  cp "$results/${block}_slow.lib" "$results/${block}_typ.lib"
  check_views "$block" "$wc_libs" "$bc_libs" "phy_slice_$block"
done

# top
blocks=$work/results/asap7
orfs DESIGN_CONFIG="$top" finish
check_views phy_slice \
  "$wc_libs $blocks/phy_slice_dq_lane/base/dq_lane_slow.lib $blocks/phy_slice_byte_ctl/base/byte_ctl_slow.lib" \
  "$bc_libs $blocks/phy_slice_dq_lane/base/dq_lane_fast.lib $blocks/phy_slice_byte_ctl/base/byte_ctl_fast.lib" \
  phy_slice
