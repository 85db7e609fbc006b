* ---------------------------------------------------------------------------
* hinvpolyphase.spice  top level of the analog blocks
* ---------------------------------------------------------------------------
* out0 to out270 are the last stage's outputs. swap, sel1 to sel3, trim0
* to trim3 and band0 to band23 (band_en, the BAND setting's group enables)
* come from ppf_ctrl at full swing.

.subckt hinvpolyphase in0 in90 in180 in270 out0 out90 out180 out270
+ pad0 pad90 pad180 pad270 vcm swap sel1 sel2 sel3 trim0 trim1 trim2 trim3
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11
+ band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22
+ band23 vdd vss

xreplica vcm vdd vss replica

xswitch in0 in90 in180 in270 a0 a90 a180 a270 swap vdd vss phase_switch

xcore a0 a90 a180 a270
+ y1_0 y1_90 y1_180 y1_270 y2_0 y2_90 y2_180 y2_270 out0 out90 out180 out270
+ trim0 trim1 trim2 trim3
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11
+ band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22
+ band23 vdd vss core

xmux y1_0 y1_90 y1_180 y1_270 y2_0 y2_90 y2_180 y2_270
+ out0 out90 out180 out270 pad0 pad90 pad180 pad270 sel1 sel2 sel3 vdd vss tap_mux

* wire loads, core to tap_mux
* The mux sits beside stage 3. y1 runs about 450 um past stages 2 and 3 and
* y2 about 300 um past stage 3, in Metal3 0.5 um wide. The kit's extraction
* rules give 69 aF/um to substrate (12 aF/um2, 31 aF/um an edge), and the
* bus neighbours add about 40 aF/um.
xwire_y1_0 y1_0 vss cparasitic c=50f
xwire_y1_90 y1_90 vss cparasitic c=50f
xwire_y1_180 y1_180 vss cparasitic c=50f
xwire_y1_270 y1_270 vss cparasitic c=50f
xwire_y2_0 y2_0 vss cparasitic c=35f
xwire_y2_90 y2_90 vss cparasitic c=35f
xwire_y2_180 y2_180 vss cparasitic c=35f
xwire_y2_270 y2_270 vss cparasitic c=35f
.ends hinvpolyphase
