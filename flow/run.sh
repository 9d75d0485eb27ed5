#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
cores=${NUM_CORES:-3}
: "${FLOW_HOME:?FLOW_HOME is not set}"

if [ "$cores" -gt 3 ]; then
    echo "run.sh: at most 3 cores" >&2
    exit 2
fi

# A stale result is never reused.
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# ORFS writes a few files into its working folder, so make runs from the work folder and never
# from FLOW_HOME. The options of a make that called this script (-n, -k, a job server) are
# dropped, so that they do not reach the flow's own make.
cd "$work"
unset MAKEFLAGS MFLAGS MAKELEVEL
make --no-print-directory --file="$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/finder/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="$cores" \
    OPENROAD_EXE="$(command -v openroad)" \
    OPENSTA_EXE="$(command -v sta)" \
    YOSYS_EXE="$(command -v yosys)" \
    finish
