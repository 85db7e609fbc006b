bands: narrow BAND settings at both signs of frequency, trimmed in setting 0
* ---------------------------------------------------------------------------
* bands.sp  response of every narrow setting over its band
* ---------------------------------------------------------------------------
* bench/measure.py bands reads bands_N_pos.txt and bands_N_neg.txt of
* settings 1 to 4.

.include bench/fixture.inc
.include bench/trim_lines.inc
.include bench/band_lines.inc
.include bench/sources.inc

.control
set wr_singlescale
set wr_vecnames
.include bench/trim_search.inc
.include bench/band_sweeps.inc
.endc
.end
