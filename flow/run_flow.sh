#!/usr/bin/env bash
# OpenROAD flow of sar_cal
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/sar_cal/base
mkdir -p "$work"

# Run the stock flow through to the final layout
echo "flow: running ORFS in $work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" HUNPEAK_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log"
    echo "error: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# Time the routed layout at each corner in a session of its own
for corner in slow fast; do
    case $corner in
        slow) lib=$kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    echo "flow: timing at the $corner corner"
    if ! HUNPEAK_ODB=$results/6_final.odb HUNPEAK_SPEF=$results/6_final.spef HUNPEAK_LIB=$lib \
            HUNPEAK_SDC=$root/flow/constraint.sdc HUNPEAK_CORNER=$corner \
            openroad -no_init -no_splash -threads 2 -exit flow/timing.tcl > "$work/timing_$corner.log" 2>&1; then
        tail -20 "$work/timing_$corner.log"
        echo "error: timing at the $corner corner failed" >&2
        exit 1
    fi
done

# Print the worst slacks and the routing violations
python3 flow/figures.py "$work/timing_slow.log" "$work/timing_fast.log" \
    --route "$work/logs/sky130hd/sar_cal/base/5_2_route.json"
