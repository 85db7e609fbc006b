#!/bin/sh
# ---------------------------------------------------------------------------
# top_post.sh  readback and tap checks, image rejection at the pads
# ---------------------------------------------------------------------------
# A wrong readback must print irr_db = failed rather than stop the script, so
# the check's exit code 1 (bits wrong) is let through. Code 2 (no waveform or
# table) stops it.
set -e

readback=$(python3 bench/frames.py check) || [ $? -eq 1 ]
echo "$readback"
errors=$(echo "$readback" | sed -n 's/^readback_errors = \([0-9][0-9]*\)$/\1/p')
[ -n "$errors" ] || { echo "top_post: no readback count" >&2; exit 1; }

windows=$(python3 bench/frames.py windows | awk 'NF == 4 { printf " --window %s %s %s %s", $1, $2, $3, $4 }')
[ -n "$windows" ] || { echo "top_post: no windows" >&2; exit 1; }

# shellcheck disable=SC2086
python3 bench/measure.py top --readback-errors "$errors" $windows
