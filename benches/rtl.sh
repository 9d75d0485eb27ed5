#!/bin/sh
set -u

name=${1:-}
case $name in
    finder_rtl) figures="gated_edges_idle finds failures" ;;
    finder_reset) figures="unknown_outputs drive_hz failures" ;;
    *) echo "rtl.sh: no bench named '$name'" >&2; exit 2 ;;
esac

# a gate-level run takes the netlist in place of the RTL
netlist=
if [ $# -gt 1 ]; then
    if [ "$2" != "--netlist" ] || [ $# -ne 3 ] || [ ! -s "$3" ]; then
        echo "rtl.sh: usage: rtl.sh BENCH [--netlist NETLIST]" >&2
        exit 2
    fi
    netlist=$3
fi

dir=${SIGNOFF_DIR:-build/rtl/$name}
mkdir -p "$dir" || exit 1
log=$dir/$name.log

# the clock gates are the kit's own cells
if ! sh benches/cells.sh "$dir/cells" ${netlist:+--netlist}; then
    echo "rtl.sh: no standard-cell models for Icarus" >&2
    exit 1
fi

iverilog -g2012 -s "$name" -o "$dir/$name.vvp" "${netlist:-rtl/finder.sv}" "benches/$name.sv" \
    "$dir/cells/sg13g2_udp.v" "$dir/cells/sg13g2_stdcell.v" || exit 1
vvp -n "$dir/$name.vvp" > "$log"
status=$?
cat "$log"
if [ $status -ne 0 ]; then
    echo "rtl.sh: vvp exited with $status" >&2
    exit 1
fi

# a bench that stops early leaves its figures out
for figure in $figures; do
    if ! grep -Eq "^$figure = -?[0-9]" "$log"; then
        echo "rtl.sh: $name printed no $figure" >&2
        exit 1
    fi
done
