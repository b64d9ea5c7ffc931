#!/bin/sh
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:=/opt/orfs/flow}"
export TMPDIR=/tmp

echo "flow: qtrim_ctrl on ihp-sg13g2, synthesis to routing and fill, slow and fast corners, 2 cores"
echo "flow: work and results in $work, logs in $work/logs; about 2 minutes"
start=$(date +%s)

rm -rf "$work"
mkdir -p "$work"
orfs() {
  make -f "$FLOW_HOME/Makefile" -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@" >> "$work/make.log" 2>&1 \
    || { tail -n 30 "$work/make.log"; echo "flow: failed, see $work/make.log"; exit 1; }
}

orfs
orfs "$work/results/ihp-sg13g2/qtrim_ctrl/base/6_final.cdl"
cp "$work/results/ihp-sg13g2/qtrim_ctrl/base/6_final.cdl" "$work/qtrim_ctrl.cdl"

echo "flow: done in $(( $(date +%s) - start )) s, netlist in $work/qtrim_ctrl.cdl"
