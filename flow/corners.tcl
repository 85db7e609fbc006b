# ---------------------------------------------------------------------------
# corners.tcl  worst slack of the routed block at each corner
# ---------------------------------------------------------------------------

set results $::env(RESULTS)

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
    read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
    read_liberty -corner fast $lib
}

read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

puts [format "%-8s %12s %12s" corner setup_ns hold_ns]
foreach corner {slow fast} {
    set setup [sta::worst_slack -corner $corner -max]
    set hold  [sta::worst_slack -corner $corner -min]
    puts [format "%-8s %12.3f %12.3f" $corner $setup $hold]
}
