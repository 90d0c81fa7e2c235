#!/usr/bin/env bash
# Stock ORFS flow on the row sequencer, from synthesis to the final report, built in WORK_FOLDER.
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow")
work=$(mkdir -p "${1:?usage: flow/run.sh WORK_FOLDER}" && cd "$1" && pwd)
case "$work/" in
    "$root/build/"*) ;;
    "$root/"*) echo "flow/run.sh: $work is inside the tracked tree; use build/ or a folder outside" >&2; exit 2 ;;
esac
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" finish
