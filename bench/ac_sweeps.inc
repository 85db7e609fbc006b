* ---------------------------------------------------------------------------
* ac_sweeps.inc  both sequences from 100 kHz to 100 MHz, control lines
* ---------------------------------------------------------------------------
* Included inside .control after the trim search, with the sources of
* bench/sources.inc. Writes ac_pos.txt and ac_neg.txt, and leaves the
* sources in the positive sequence.

ac dec 50 100k 100meg
wrdata ac_pos.txt v(out0) v(out90) v(out180) v(out270)
destroy $curplot

* negative sequence
alter @vs90[acphase] = 90
alter @vs270[acphase] = 270
ac dec 50 100k 100meg
wrdata ac_neg.txt v(out0) v(out90) v(out180) v(out270)
destroy $curplot
alter @vs90[acphase] = -90
alter @vs270[acphase] = -270
