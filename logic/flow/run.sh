#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
    echo "usage: run.sh WORK_FOLDER" >&2
    exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# stale results would pass for new ones
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# yosys-abc needs a temporary folder that it can write
export TMPDIR=/tmp

cd "$work"
flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}
flow finish

# slack of the routed design, in a fresh session
flow run RUN_SCRIPT="$flow_dir/slack.tcl" RUN_LOG_NAME_STEM=7_slack
