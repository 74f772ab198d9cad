#!/usr/bin/env bash
# kotsar_ctrl through the stock ORFS flow: flow/flow.sh [ORFS target, finish by default]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || { echo "no ihp-sg13g2 platform under $FLOW_HOME"; exit 1; }

# The router's seed is the flow's only one, so a rerun routes the same.
# ORFS's makefile is not safe under -j, so a caller's jobserver is dropped.
unset MAKEFLAGS MFLAGS MAKELEVEL
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$root/build/flow" \
  NUM_CORES=2 \
  OR_SEED=7 \
  "${@:-finish}"
