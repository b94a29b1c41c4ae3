#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow

# every run starts empty, so no stage is reused from an older one
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/runtime"
mkdir -p "$work"

# the final report renders images through Qt, which wants a private runtime folder
mkdir -m 700 "$work/runtime"
export XDG_RUNTIME_DIR=$work/runtime

cd "$work"
exec make --file="$flow_home/Makefile" FLOW_HOME="$flow_home" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/lenif_counter/config.mk" NUM_CORES="${NUM_CORES:-2}" finish
