#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh : vt_ctrl through the stock OpenROAD flow on sky130hd
# ------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}

: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp

# Every run starts from synthesis, so that no stale result is read.
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
