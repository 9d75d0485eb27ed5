#!/bin/sh
# Cells, area and clocked flip-flops of the finder logic, mapped on the typical library.
set -u

liberty=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
dir=${SIGNOFF_DIR:-build/rtl/logic_count}
mkdir -p "$dir" || exit 1
log=$dir/logic_count.log

# SYNTHESIS
# Each count follows a log marker, so that the figures can be told apart in the log.
if ! yosys -l "$log" -q -p "
    read_liberty -lib $liberty
    read_slang rtl/finder.sv
    synth -top finder
    dfflibmap -liberty $liberty
    abc -liberty $liberty
    opt_clean
    stat -liberty $liberty
    log marker cells
    select -count t:*
    log marker flip_flops
    select -count t:sg13g2_df*
    log marker clock_gates
    select -count t:sg13g2_lgcp_1
    log marker flip_flops_on_clk_ref
    select -count w:clk_ref %co1:+[CLK] t:sg13g2_df* %i
    log marker flip_flops_gated
    select -count t:sg13g2_lgcp_1 %co1:+[GCLK] w:* %i %co1:+[CLK] t:sg13g2_df* %i
" > /dev/null; then
    echo "logic_count.sh: yosys failed, see $log" >&2
    exit 1
fi

# FIGURES
awk '
    /^marker / { name = $2; next }
    name != "" && / objects\.$/ { print name " = " $1; name = "" }
    /Chip area for module/ { print "area_um2 = " $NF }
' "$log" > "$dir/figures.txt"
cat "$dir/figures.txt"

for figure in area_um2 cells flip_flops clock_gates flip_flops_on_clk_ref flip_flops_gated; do
    if ! grep -Eq "^$figure = [0-9]" "$dir/figures.txt"; then
        echo "logic_count.sh: no $figure in $log" >&2
        exit 1
    fi
done
