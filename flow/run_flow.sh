#!/usr/bin/env bash
# flow/run_flow.sh: the kit's stock OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2) on
# rtl/sar_cal.sv with sg13g2_stdcell, synthesis to a routed, finished design (flow/config.mk),
# then the one-corner timing judgement at the slow and at the fast Liberty corner
# (flow/sta_corner.tcl: one corner loaded, the SDC's 5 % derate, the flow's SPEF).
#
#   flow/run_flow.sh [WORK]     WORK defaults to build/flow/work (emptied first)
#
# Results: WORK/results/ihp-sg13g2/sar_cal/base/ (6_final.odb, 6_final.v, 6_final.spef,
# 6_final.gds), the flow's reports and logs beside them, and WORK/sta/sta_{slow,fast}.rpt.
# Cores: NUM_CORES (default 2). Exits non-zero when any step fails.
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${1:-$ROOT/build/flow/work}
mkdir -p "$WORK"; WORK=$(cd "$WORK" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kits folder}"
NUM_CORES=${NUM_CORES:-2}

rm -rf "$WORK"/{results,reports,logs,objects,sta}
mkdir -p "$WORK/sta"

make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$ROOT/flow/config.mk" \
  FLOW_DIR="$ROOT/flow" RTL_FILE="$ROOT/rtl/sar_cal.sv" \
  WORK_HOME="$WORK" NUM_CORES="$NUM_CORES" \
  finish

RES=$WORK/results/ihp-sg13g2/sar_cal/base
LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) lib=$LIB/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$LIB/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_CORNER=$corner STA_LIB=$lib STA_DB=$RES/6_final.odb STA_SPEF=$RES/6_final.spef \
  STA_SDC=$ROOT/flow/constraint.sdc STA_OUT=$WORK/sta/sta_$corner.rpt \
    openroad -no_init -no_splash -exit -threads 1 "$ROOT/flow/sta_corner.tcl" \
    > "$WORK/sta/sta_$corner.log" 2>&1 \
    || { echo "run_flow.sh: STA at the $corner corner failed, see $WORK/sta/sta_$corner.log" >&2; exit 1; }
done
echo "run_flow.sh: done in $WORK"
