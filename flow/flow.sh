#!/bin/sh
# ---------------------------------------------------------------------------
# flow.sh  place and route ppf_ctrl, print slack and violations
# ---------------------------------------------------------------------------

set -eu

project=$(cd "$(dirname "$0")/.." && pwd)
work="$project/build/flow"
log="$work/flow.log"
reports="$work/logs/ihp-sg13g2/ppf_ctrl/base"

fail() {
    echo "error: $1" >&2
    if [ -f "$log" ]; then
        echo "last lines of $log:" >&2
        tail -n 40 "$log" | sed 's/^/  | /' >&2
    fi
    exit 1
}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    fail "FLOW_HOME does not hold the ORFS flow"
fi

# Every run starts from nothing, because the flow's make does not see a
# changed config.mk or SDC.
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$log"

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

# Two threads, because other jobs share the machine.
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$project/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES=2 >"$log" 2>&1; then
    fail "the flow stopped, see $log"
fi

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

if ! python3 "$project/flow/figures.py" "$reports"; then
    fail "the flow's reports could not be read"
fi
