# ---------------------------------------------------------------------------
# band_table.awk  expected band_en of each setting, MSB first
# ---------------------------------------------------------------------------
# Kept apart from rtl/band_decode.py, so that the testbench catches a slip in
# the decode that the controller compiles.

BEGIN {
    FS = ","
    header = "setting,low_hz,high_hz,stage1_c1,stage1_c2,stage2_c1,stage2_c2,stage3_c1,stage3_c2"
    bad = ""
}

function fail(message) {
    if (bad == "")
        bad = message
}

{ sub(/\r$/, "") }

NR == 1 && !/^#/        { fail("the first line is not a comment") }
NR == 2 && $0 != header { fail("the second line is not the header") }

NR > 2 {
    if (NF != 9 || $1 != NR - 3)
        fail("line " NR " is not setting " NR - 3 " with nine fields")
    lines = ""
    for (field = 4; field <= 9; field++) {
        if ($field !~ /^[01]*$/)
            fail("line " NR " has a group field that is not 0 and 1")
        lines = lines $field
    }
    if (NR == 3)
        width = length(lines)
    if (width == 0 || length(lines) != width)
        fail("line " NR " has " length(lines) " group lines, not " width)
    row = ""
    for (bit = length(lines); bit > 0; bit--)
        row = row substr(lines, bit, 1)
    rows[NR - 3] = row
}

END {
    if (NR != 7)
        fail(NR " lines, not a comment, the header and five settings")
    if (bad != "") {
        print "band_table.awk: " FILENAME ": " bad > "/dev/stderr"
        exit 1
    }
    for (setting = 0; setting < 5; setting++)
        print rows[setting]
}
