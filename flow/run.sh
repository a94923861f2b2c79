#!/usr/bin/env bash
# Stock OpenROAD flow of rx_digital, then each corner's timing alone and power at tt
set -euo pipefail

# A make -j around this script hands its job server down, and the flow's own
# make then races on its targets.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

work=${1:?usage: flow/run.sh WORK_DIR [power DUMP]}
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work"
      NUM_CORES="${FLOW_CORES:-4}")

# power of the routed logic at tt from a burst's switching, once the flow has run
if [ "${2:-}" = power ]; then
    dump=$(cd "$(dirname "${3:?usage: flow/run.sh WORK_DIR power DUMP}")" && pwd)/$(basename "$3")
    "${orfs[@]}" run RUN_SCRIPT="$here/report_activity.tcl" RUN_LOG_NAME_STEM=narvo_activity \
        NARVO_DUMP="$dump"
    exit 0
fi

"${orfs[@]}" synth

# The bench judges the constraint check's count, so the flow goes on whatever it found.
"${orfs[@]}" run RUN_SCRIPT="$here/check_constraints.tcl" RUN_LOG_NAME_STEM=narvo_constraints

"${orfs[@]}" finish

# one session a corner, side by side
for corner in slow fast typical; do
    "${orfs[@]}" run RUN_SCRIPT="$here/report_corner.tcl" RUN_LOG_NAME_STEM="narvo_$corner" \
        NARVO_CORNER="$corner" > "$work/narvo_$corner.out" 2>&1 &
done
wait
