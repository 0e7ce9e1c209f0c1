#!/bin/sh
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
WORK=$ROOT/build/flow
STEM=ihp-sg13g2/sar10_logic/base
RESULTS=$WORK/results/$STEM
PLATFORM_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib
began=$(date +%s)

# CLEAN START
rm -rf "$WORK/results/$STEM" "$WORK/logs/$STEM" "$WORK/objects/$STEM" "$WORK/reports/$STEM"
mkdir -p "$WORK"

# STOCK FLOW
# The flow's Makefile is not safe under -j, so it runs serially with two OpenROAD threads.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES=2 finish \
    > "$WORK/flow.log" 2>&1; then
  tail -n 30 "$WORK/flow.log" >&2
  echo "flow: the stock flow failed, see $WORK/flow.log" >&2
  exit 1
fi
for file in 6_final.odb 6_final.spef; do
  test -s "$RESULTS/$file" || { echo "flow: $RESULTS/$file missing" >&2; exit 1; }
done

# FINAL TIMING
for corner in slow fast; do
  rm -f "$WORK/final_timing_$corner.rpt"
  if ! SAR10_CORNER=$corner SAR10_RESULTS="$RESULTS" SAR10_SDC="$ROOT/flow/sar10_logic.sdc" \
      SAR10_REPORT="$WORK/final_timing_$corner.rpt" \
      SLOW_LIB_FILES="$PLATFORM_LIB/sg13g2_stdcell_slow_1p08V_125C.lib" \
      FAST_LIB_FILES="$PLATFORM_LIB/sg13g2_stdcell_fast_1p32V_m40C.lib" \
      openroad -no_init -threads 2 -exit "$ROOT/flow/final_timing.tcl" > "$WORK/final_timing_$corner.log" 2>&1; then
    tail -n 20 "$WORK/final_timing_$corner.log" >&2
    echo "flow: final timing failed at the $corner corner" >&2
    exit 1
  fi
done

# FIGURES
PYTHONPATH="$ROOT/python" python3 -m sar10_flow.reports "$WORK" "$WORK/logs/$STEM/5_2_route.json"
echo "flow run took $(( $(date +%s) - began )) s" >&2
