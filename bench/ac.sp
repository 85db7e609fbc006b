ac: filter response at both signs of frequency
* ---------------------------------------------------------------------------
* ac.sp  response to the positive and the negative sequence
* ---------------------------------------------------------------------------

.include bench/fixture.inc
.include bench/trim_lines.inc
.include bench/band_lines.inc

.include bench/ac_run.inc
.end
