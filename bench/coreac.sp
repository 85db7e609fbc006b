coreac: drawn core alone, response at both signs of frequency
* ---------------------------------------------------------------------------
* coreac.sp  the core driven through 1 kohm a phase and loaded as in the filter
* ---------------------------------------------------------------------------
* The sources ride on the replica's level. y1 and y2 see tap_mux's off gates,
* y3 (out0 to out270) the 1 pF outputs and tap_mux's off gates, with the pads
* loaded as in bench/fixture.inc. bench/measure.py ac reads ac_pos.txt and
* ac_neg.txt.

.include spice/hinv.spice
.include spice/replica.spice
.include spice/tap_mux.spice

vsupply vdd 0 {vdd}
xreplica vcm vdd 0 replica

* positive sequence, in90 lags in0
vs0   s0   vcm dc 0 ac 1 0
vs90  s90  vcm dc 0 ac 1 -90
vs180 s180 vcm dc 0 ac 1 -180
vs270 s270 vcm dc 0 ac 1 -270
rs0   s0   a0   1k
rs90  s90  a90  1k
rs180 s180 a180 1k
rs270 s270 a270 1k

xcore a0 a90 a180 a270 y1_0 y1_90 y1_180 y1_270 y2_0 y2_90 y2_180 y2_270
+ out0 out90 out180 out270 vdd 0 core

* loads: the filter's outputs and tap_mux with every select low
cout0   out0   0 1p
cout90  out90  0 1p
cout180 out180 0 1p
cout270 out270 0 1p
xmux y1_0 y1_90 y1_180 y1_270 y2_0 y2_90 y2_180 y2_270
+ out0 out90 out180 out270 pad0 pad90 pad180 pad270 sel1 sel2 sel3 vdd 0 tap_mux
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
cpad0   pad0   0 10p
cpad90  pad90  0 10p
cpad180 pad180 0 10p
cpad270 pad270 0 10p

.control
set wr_singlescale
set wr_vecnames

ac dec 50 100k 100meg
wrdata ac_pos.txt v(out0) v(out90) v(out180) v(out270)

* negative sequence
alter @vs90[acphase] = 90
alter @vs270[acphase] = 270
ac dec 50 100k 100meg
wrdata ac_neg.txt v(out0) v(out90) v(out180) v(out270)
.endc
.end
