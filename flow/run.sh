#!/usr/bin/env bash
# gigtick logic through the stock ORFS flow
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${GT_FLOW_WORK:-$ROOT/build/flow}
CORES=${GT_FLOW_CORES:-2}
GT_TOP=gigtick_logic
: "${FLOW_HOME:?FLOW_HOME is not set}"
PLATFORM_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib
RESULTS=$WORK/results/ihp-sg13g2/gigtick_logic/base

# start clean
rm -rf "$WORK"
mkdir -p "$WORK"
echo "flow: $GT_TOP on ihp-sg13g2, $CORES threads, work in $WORK"

# Run the stock flow; FLOW_HOME stays read-only, everything it writes goes under WORK.
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
  GT_ROOT="$ROOT" GT_TOP="$GT_TOP" NUM_CORES="$CORES" finish > "$WORK/make.log" 2>&1 || {
  tail -30 "$WORK/make.log"
  echo "flow: ORFS failed, see $WORK/make.log"
  exit 1
}
echo "flow: ORFS finished"

# Time the routed design at each corner, one corner a session; typical adds its leakage.
for corner in slow fast typ; do
  case $corner in
    slow) lib=$PLATFORM_LIB/sg13g2_stdcell_slow_1p08V_125C.lib; vdd=1.08 ;;
    fast) lib=$PLATFORM_LIB/sg13g2_stdcell_fast_1p32V_m40C.lib; vdd=1.32 ;;
    typ)  lib=$PLATFORM_LIB/sg13g2_stdcell_typ_1p20V_25C.lib; vdd=1.20 ;;
  esac
  GT_RESULTS=$RESULTS GT_TOP=$GT_TOP GT_SDC=$ROOT/flow/constraint.sdc GT_LIB=$lib GT_VDD=$vdd \
    sta -no_init -no_splash -exit "$ROOT/flow/sta.tcl" > "$WORK/sta_$corner.log" 2>&1 || {
    tail -30 "$WORK/sta_$corner.log"
    echo "flow: sta failed at $corner"
    exit 1
  }
  echo "flow: sta at $corner done"
done
