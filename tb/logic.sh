#!/bin/bash
# ---------------------------------------------------------------------------
# logic.sh  controller testbench and reset test in Icarus
# ---------------------------------------------------------------------------
# Prints failures and reset_unknowns. A failed check only raises a count and
# the script still exits 0; a compile error, a crash or a log without its
# count exits 1.
set -e -o pipefail

IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
PYTHON=${PYTHON:-python3}
RUN_DIR=${SIGNOFF_DIR:-build/logic}

# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

# real-number model at typical, in the compile order of its list
MODEL_LIST=${PPF_MODEL_SOURCES:-model/sources.f}
MODEL_FILES=(model/corner_typical.sv)
if [ -f "$MODEL_LIST" ]; then
    read -r -d '' -a listed < "$MODEL_LIST" || true
    MODEL_FILES+=("${listed[@]}")
fi

RTL_FILES=(rtl/ppf_band.sv rtl/ppf_ctrl.sv)

# the element design's band table, read by the testbenches for themselves
BAND_TABLE=${PPF_BAND_TABLE:-design/band_table.csv}

# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

mkdir -p "$RUN_DIR"

broken() {
    echo "logic.sh: $1, see $2" >&2
    tail -n 20 "$2" >&2 || true
    exit 1
}

compile() {
    local name=$1
    shift
    "$IVERILOG" -g2012 -Wall -s "$name" -o "$RUN_DIR/$name.vvp" "$@" > "$RUN_DIR/$name.compile.log" 2>&1 \
        || broken "$name does not compile" "$RUN_DIR/$name.compile.log"
}

simulate() {
    local name=$1
    "$VVP" -n "$RUN_DIR/$name.vvp" +band_table="$RUN_DIR/band_table.mem" > "$RUN_DIR/$name.log" 2>&1 \
        || broken "$name stopped with an error" "$RUN_DIR/$name.log"
}

count() {
    "$PYTHON" tb/figures.py "$RUN_DIR/$1.log" "$2" || broken "$1 printed no $2" "$RUN_DIR/$1.log"
}

awk -f tb/band_table.awk "$BAND_TABLE" > "$RUN_DIR/band_table.mem" 2> "$RUN_DIR/band_table.log" \
    || broken "the band table cannot be read" "$RUN_DIR/band_table.log"

compile ppf_logic_tb "${MODEL_FILES[@]}" "${RTL_FILES[@]}" tb/ppf_logic_tb.sv
compile ppf_reset_tb "${RTL_FILES[@]}" tb/ppf_reset_tb.sv
simulate ppf_logic_tb
simulate ppf_reset_tb

failures=$(count ppf_logic_tb failures)
reset_unknowns=$(count ppf_reset_tb reset_unknowns)
echo "$failures"
echo "$reset_unknowns"
