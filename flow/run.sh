#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:?usage: flow/run.sh FOLDER}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: $FLOW_HOME/Makefile does not exist" >&2; exit 1; }
for tool in openroad yosys; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

# Yosys's abc hangs where TERM is unset and TMPDIR is long.
export TMPDIR=/tmp
export NUM_CORES="${NUM_CORES:-2}"

# The flow runs from the work folder so that nothing is written under FLOW_HOME.
# Earlier results are removed, because make would take them as up to date.
cd "$work"
rm -rf logs objects reports results
for step in synth floorplan place cts route finish drc; do
    echo "flow: $step"
    if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$step" \
        > "$work/make_$step.log" 2>&1; then
        tail -n 40 "$work/make_$step.log" >&2
        echo "flow: step $step failed (log $work/make_$step.log)" >&2
        exit 1
    fi
done
