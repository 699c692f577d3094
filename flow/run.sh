#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/counter/base

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run.sh: FLOW_HOME does not point at OpenROAD-flow-scripts" >&2
  exit 1
fi

# openmp threads spin while they wait for a busy core, which stretched global placement from 5 ms
# to 18 s, so idle threads sleep
export OMP_WAIT_POLICY=PASSIVE

make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  finish "$results/6_final.cdl"
