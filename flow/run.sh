#!/bin/sh
# rx_ctrl through the stock OpenROAD flow: flow/run.sh [work folder] [make targets]
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow/orfs}")
[ $# -gt 0 ] && shift

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
mkdir -p "$work"
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
