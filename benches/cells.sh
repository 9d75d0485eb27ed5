#!/bin/sh
# Writes Icarus-readable copies of the kit's standard-cell models into the folder given.
# Icarus rejects the specify blocks, and without them the delayed_ nets that the timing checks
# drive stay undriven, so each delayed_NAME is renamed to NAME.
set -eu

out=${1:?usage: cells.sh OUT_FOLDER [--netlist]}
netlist=${2:-}
if [ -n "$netlist" ] && [ "$netlist" != "--netlist" ]; then
    echo "cells.sh: usage: cells.sh OUT_FOLDER [--netlist]" >&2
    exit 2
fi
models=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

mkdir -p "$out"
sed -e '/^[[:space:]]*specify/,/^[[:space:]]*endspecify/d' -e 's/delayed_\([A-Za-z0-9_]*\)/\1/g' \
    "$models/sg13g2_stdcell.v" > "$out/sg13g2_stdcell.v"
cp "$models/sg13g2_udp.v" "$out/sg13g2_udp.v"

# a copy that still holds a timing check or a delayed net is refused
if grep -Eq 'specify|delayed_' "$out/sg13g2_stdcell.v"; then
    echo "cells.sh: $out/sg13g2_stdcell.v still holds timing checks" >&2
    exit 1
fi
grep -q 'module sg13g2_lgcp_1' "$out/sg13g2_stdcell.v"

# In a netlist the clock tree's zero-delay buffers put the clock edges a few steps apart, so a
# flip-flop could take data launched on the same edge. For a netlist each flip-flop's output is
# delayed by 0.1 ns to avoid that race.
if [ -n "$netlist" ]; then
    sed -i 's/^\([[:space:]]*ihp_dff[a-z0-9_]*\) (/\1 #0.1 (/' "$out/sg13g2_stdcell.v"
    if ! grep -q 'ihp_dff_r #0.1 (' "$out/sg13g2_stdcell.v"; then
        echo "cells.sh: no flip-flop delay in the models" >&2
        exit 1
    fi
fi
