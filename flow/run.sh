#!/bin/sh
#-------------------------------------------------------------------------------
# run.sh  Control register through the stock OpenROAD flow
#-------------------------------------------------------------------------------
# Usage: sh flow/run.sh RUN_FOLDER
# Runs synthesis (read_slang), floorplan, placement, clock tree, routing and
# the final report of $FLOW_HOME on rtl/ctrl.sv with flow/config.mk. Every
# file the flow writes goes under RUN_FOLDER, which is emptied first; the
# make runs there, so nothing is written in $FLOW_HOME.
set -eu

run=${1:?usage: sh flow/run.sh RUN_FOLDER}
flow=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

rm -rf "$run"
mkdir -p "$run"
cd "$run"

make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow/config.mk" \
    WORK_HOME="$(pwd)" \
    finish
