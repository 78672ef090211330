#!/usr/bin/env bash
# bgr_ctrl through the stock OpenROAD flow on ihp-sg13g2, then its slack at each corner
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: flow/run.sh WORK_FOLDER}
mkdir -p "$work"
work=$(cd "$work" && pwd)

export TMPDIR=/tmp TERM=xterm
export NUM_CORES=${NUM_CORES:-2}
orfs=(make -C "${FLOW_HOME:?FLOW_HOME is not set}" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

flow_variable() {
    "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}

# Start from nothing, because make would keep the results of an older RTL.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow/run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# per-corner slack from the routed design
export BGR_CTRL_RESULTS=$(flow_variable RESULTS_DIR)
export BGR_CTRL_SLOW_LIB=$(flow_variable SLOW_LIB_FILES)
export BGR_CTRL_FAST_LIB=$(flow_variable FAST_LIB_FILES)
if ! openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack.log" 2>&1; then
    cat "$work/slack.log" >&2
    echo "flow/run.sh: the slack script failed, see $work/slack.log" >&2
    exit 1
fi
cat "$work/slack.log"
