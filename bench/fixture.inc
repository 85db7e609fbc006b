* ---------------------------------------------------------------------------
* fixture.inc  filter with its sources' impedance and its loads
* ---------------------------------------------------------------------------
* The deck supplies vdd, the sources s0 to s270 (riding on vcm) and the
* control levels swapd, sel1d, sel2d, sel3d, trim0d to trim3d
* (bench/trim_lines.inc) and band0d to band23d (bench/band_lines.inc), or
* the controller drives them.

.include spice/hinvpolyphase.spice

* source impedance
rs0   s0   in0   1k
rs90  s90  in90  1k
rs180 s180 in180 1k
rs270 s270 in270 1k
rswap swapd swap 100
rsel1 sel1d sel1 100
rsel2 sel2d sel2 100
rsel3 sel3d sel3 100
rtrim0 trim0d trim0 100
rtrim1 trim1d trim1 100
rtrim2 trim2d trim2 100
rtrim3 trim3d trim3 100
rband0   band0d   band0 100
rband1   band1d   band1 100
rband2   band2d   band2 100
rband3   band3d   band3 100
rband4   band4d   band4 100
rband5   band5d   band5 100
rband6   band6d   band6 100
rband7   band7d   band7 100
rband8   band8d   band8 100
rband9   band9d   band9 100
rband10  band10d  band10 100
rband11  band11d  band11 100
rband12  band12d  band12 100
rband13  band13d  band13 100
rband14  band14d  band14 100
rband15  band15d  band15 100
rband16  band16d  band16 100
rband17  band17d  band17 100
rband18  band18d  band18 100
rband19  band19d  band19 100
rband20  band20d  band20 100
rband21  band21d  band21 100
rband22  band22d  band22 100
rband23  band23d  band23 100

xdut in0 in90 in180 in270 out0 out90 out180 out270 pad0 pad90 pad180 pad270
+ vcm swap sel1 sel2 sel3 trim0 trim1 trim2 trim3
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11
+ band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22
+ band23 vdd 0 hinvpolyphase

* loads
cout0   out0   0 1p
cout90  out90  0 1p
cout180 out180 0 1p
cout270 out270 0 1p
cpad0   pad0   0 10p
cpad90  pad90  0 10p
cpad180 pad180 0 10p
cpad270 pad270 0 10p
