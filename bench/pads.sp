pads: image rejection at 2 MHz at the pads against each tap's own stage outputs
* ---------------------------------------------------------------------------
* pads.sp  image read through swap and the test pads, every tap
* ---------------------------------------------------------------------------
* bench/measure.py pads reads pads_tapN_pos.txt, _neg.txt and _swap.txt.

.include bench/fixture.inc
.include bench/trim_lines.inc
.include bench/band_lines.inc
.include bench/sources.inc

.control
set wr_singlescale
set wr_vecnames
.include bench/trim_search.inc
.include bench/pads_taps.inc
.endc
.end
