* ---------------------------------------------------------------------------
* ac_run.inc  sources, trim search and both sweeps of the AC decks
* ---------------------------------------------------------------------------
* bench/measure.py ac reads ac_pos.txt and ac_neg.txt.

vsupply vdd 0 {vdd}

* positive sequence, in90 lags in0
vs0   s0   vcm dc 0 ac 1 0
vs90  s90  vcm dc 0 ac 1 -90
vs180 s180 vcm dc 0 ac 1 -180
vs270 s270 vcm dc 0 ac 1 -270

* normal order, pads off
vswap swapd 0 0
vsel1 sel1d 0 0
vsel2 sel2d 0 0
vsel3 sel3d 0 0

.control
set wr_singlescale
set wr_vecnames
.include bench/trim_search.inc

ac dec 50 100k 100meg
wrdata ac_pos.txt v(out0) v(out90) v(out180) v(out270)

* negative sequence
alter @vs90[acphase] = 90
alter @vs270[acphase] = 270
ac dec 50 100k 100meg
wrdata ac_neg.txt v(out0) v(out90) v(out180) v(out270)
.endc
