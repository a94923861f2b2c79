#!/usr/bin/env bash
# Stock OpenROAD flow of rx_digital, then each corner's timing alone and power at tt
set -euo pipefail

# A make -j around this script hands its job server down, and the flow's own
# make then races on its targets.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

work=${1:?usage: flow/run.sh WORK_DIR}
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$work"
work=$(cd "$work" && pwd)
reports="$work/reports/asap7/narvo/base"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work"
      NUM_CORES="${FLOW_CORES:-4}")

"${orfs[@]}" synth

# make's run target loses openroad's exit status, so the report is what counts
"${orfs[@]}" run RUN_SCRIPT="$here/check_constraints.tcl" RUN_LOG_NAME_STEM=narvo_constraints
if ! grep -qx "constraint warnings 0" "$reports/narvo_constraints.rpt"; then
    cat "$reports/narvo_constraints.rpt" >&2 || true
    echo "flow: the constraints leave part of the logic untimed" >&2
    exit 1
fi

"${orfs[@]}" finish

# one session a corner, side by side
for corner in slow fast typical; do
    "${orfs[@]}" run RUN_SCRIPT="$here/report_corner.tcl" RUN_LOG_NAME_STEM="narvo_$corner" \
        NARVO_CORNER="$corner" > "$work/narvo_$corner.out" 2>&1 &
done
wait
