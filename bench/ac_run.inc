* ---------------------------------------------------------------------------
* ac_run.inc  sources, trim search and both sweeps of the AC decks
* ---------------------------------------------------------------------------
* bench/measure.py ac reads ac_pos.txt and ac_neg.txt.

.include bench/sources.inc

.control
set wr_singlescale
set wr_vecnames
.include bench/trim_search.inc
.include bench/ac_sweeps.inc
.endc
