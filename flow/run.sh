#!/usr/bin/env bash
# Runs licspine_ctrl through the stock ORFS flow on asap7, into build/flow or the folder given.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
mkdir -p "$work"

make -C "$FLOW_HOME" -j1 \
  DESIGN_CONFIG="$root/flow/config.mk" \
  LICSPINE_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES=1 \
  finish
