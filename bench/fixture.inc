* ---------------------------------------------------------------------------
* fixture.inc  filter with its sources' impedance and its loads
* ---------------------------------------------------------------------------
* The deck supplies vdd, the sources s0 to s270 (riding on vcm) and the
* control levels swapd, sel1d, sel2d, sel3d and trim0d to trim3d
* (bench/trim_lines.inc, or the controller).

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

xdut in0 in90 in180 in270 out0 out90 out180 out270 pad0 pad90 pad180 pad270
+ vcm swap sel1 sel2 sel3 trim0 trim1 trim2 trim3 vdd 0 hinvpolyphase

* loads
cout0   out0   0 1p
cout90  out90  0 1p
cout180 out180 0 1p
cout270 out270 0 1p
cpad0   pad0   0 10p
cpad90  pad90  0 10p
cpad180 pad180 0 10p
cpad270 pad270 0 10p
