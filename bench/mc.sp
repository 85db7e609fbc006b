mc: response, pads and narrow settings of one mismatch sample, trimmed once
* ---------------------------------------------------------------------------
* mc.sp  the ac, pads and bands runs of one sample after one trim search
* ---------------------------------------------------------------------------
* A mismatch sample is trimmed for itself as the tester does it, and the
* code found serves all three runs, as it serves the part. bench/measure.py
* mc reads the files of bench/ac_sweeps.inc, bench/pads_taps.inc and
* bench/band_sweeps.inc.

.include bench/fixture.inc
.include bench/trim_lines.inc
.include bench/band_lines.inc
.include bench/sources.inc

.control
set wr_singlescale
set wr_vecnames
.include bench/trim_search.inc
.include bench/ac_sweeps.inc
.include bench/pads_taps.inc
.include bench/band_sweeps.inc
.endc
.end
