#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
orfs=(make -C "$FLOW_HOME" --no-print-directory
    DESIGN_CONFIG="$root/flow/config.mk"
    WORK_HOME="$work"
    NUM_CORES="${NUM_CORES:-2}")

# every run starts clean, so that no figure comes from an older one
rm -rf "$work"/{logs,objects,reports,results} "$work"/7_timing_*.log
mkdir -p "$work"

# the project's netlist, which the flow places
make -C "$root" --no-print-directory sequencer

# the platform's deck asks for four threads
deck=$work/sky130hd_drc.lydrc
sed 's/^threads(4)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
grep -q '^threads(1)' "$deck"

# One make call, because the netlist keeps its own date when the flow copies it
# in, and a second call would then find every stage out of date and rerun them.
"${orfs[@]}" KLAYOUT_DRC_FILE="$deck" finish drc

# routed timing, one view at a time
for view in ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95; do
    LIBERTY=$liberty/sky130_fd_sc_hd__$view.lib \
    ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$root/flow/sequencer.sdc \
    REPORT=$reports/7_timing_$view.rpt \
        openroad -no_init -exit -threads 1 "$root/flow/corners.tcl" > "$work/7_timing_$view.log" 2>&1
done
