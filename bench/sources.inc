* ---------------------------------------------------------------------------
* sources.inc  supply, sequence sources and test lines of the AC decks
* ---------------------------------------------------------------------------
* Positive sequence (in90 lags in0), normal order, pads off. The control
* lines of a deck move them by alter and put them back, so no deck resets
* its circuit between analyses.

vsupply vdd 0 {vdd}

vs0   s0   vcm dc 0 ac 1 0
vs90  s90  vcm dc 0 ac 1 -90
vs180 s180 vcm dc 0 ac 1 -180
vs270 s270 vcm dc 0 ac 1 -270

vswap swapd 0 0
vsel1 sel1d 0 0
vsel2 sel2d 0 0
vsel3 sel3d 0 0
