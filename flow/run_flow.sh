#!/usr/bin/env bash
# =============================================================================
# run_flow.sh : wake sequencer through OpenROAD-flow-scripts on sky130hd
# =============================================================================

set -euo pipefail

source_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$source_dir")
work_home=${1:-$root/build/flow}
mkdir -p "$work_home"
work_home=$(cd "$work_home" && pwd)

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
if [[ ${TERM:-dumb} == dumb ]]; then
    export TERM=xterm
fi

orfs=(make -C "$FLOW_HOME" --no-print-directory
      DESIGN_CONFIG="$source_dir/config.mk" WORK_HOME="$work_home" NUM_CORES=2)

# Runs one flow command into its log, and shows the log's end on failure
run() {
    local log=$work_home/$1.log
    shift
    if ! "$@" > "$log" 2>&1; then
        tail -n 40 "$log" >&2
        echo "run_flow.sh: failed, see $log" >&2
        exit 1
    fi
}

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

rm -rf "$work_home"/{logs,objects,reports,results}

run synth     "${orfs[@]}" synth
run floorplan "${orfs[@]}" floorplan
run place     "${orfs[@]}" place
run cts       "${orfs[@]}" cts
run route     "${orfs[@]}" route
run finish    "${orfs[@]}" finish
run drc       "${orfs[@]}" drc

# -----------------------------------------------------------------------------
# Timing at each corner
# -----------------------------------------------------------------------------

for corner in slow fast; do
    export TIMING_CORNER=$corner
    run "sta_$corner" "${orfs[@]}" run \
        RUN_SCRIPT="$source_dir/sta.tcl" RUN_LOG_NAME_STEM="sta_$corner"
done

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

python3 "$source_dir/read_reports.py" "$work_home"
