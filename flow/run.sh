#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: bash flow/run.sh WORK_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# make skips a step whose results are newer than its inputs, so every run starts clean
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

"${orfs[@]}" finish drc

# each corner in a session of its own
results=$work/results/sky130hd/kadro_qual/base
reports=$work/reports/sky130hd/kadro_qual/base
sta=${OPENSTA_EXE:-$FLOW_HOME/../tools/install/OpenROAD/bin/sta}
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: *//p")
    if [ ! -f "$liberty" ]; then
        echo "run.sh: $variable names no Liberty file ('$liberty')" >&2
        exit 1
    fi
    "$sta" -no_init -no_splash > "$reports/6_timing_$corner.rpt" 2>&1 <<TCL
puts "corner $corner $liberty"
read_liberty $liberty
read_verilog $results/6_final.v
link_design kadro_qual
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
report_worst_slack -max -digits 6
report_worst_slack -min -digits 6
report_tns -max -digits 6
report_tns -min -digits 6
puts "setup violation count [sta::endpoint_violation_count max]"
puts "hold violation count [sta::endpoint_violation_count min]"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
exit
TCL
done
