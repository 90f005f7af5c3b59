#!/usr/bin/env bash
# ==============================================================================
# run.sh  stock OpenROAD flow of the PLL logic
# ==============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow (its flow folder)}"
: "${WORK_HOME:?WORK_HOME must name a work folder of this run alone}"
mkdir -p "$WORK_HOME"
WORK_HOME=$(cd "$WORK_HOME" && pwd)

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$WORK_HOME" "${@:-finish}"
