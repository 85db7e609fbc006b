* ---------------------------------------------------------------------------
* core.spice  three polyphase stages in cascade
* ---------------------------------------------------------------------------
* The high pair comes first, where its small capacitors load the 1 kohm
* source least. Every order refines to about the same ripple in the element
* design program, so source loading decided.

.subckt core a0 a90 a180 a270
+ y1_0 y1_90 y1_180 y1_270 y2_0 y2_90 y2_180 y2_270 y3_0 y3_90 y3_180 y3_270
+ trim0 trim1 trim2 trim3 vdd vss
xstage1 a0 a90 a180 a270 y1_0 y1_90 y1_180 y1_270 trim2 trim3 vdd vss stage1
xstage2 y1_0 y1_90 y1_180 y1_270 y2_0 y2_90 y2_180 y2_270 trim0 trim1 trim2 trim3 vdd vss stage2
xstage3 y2_0 y2_90 y2_180 y2_270 y3_0 y3_90 y3_180 y3_270 trim0 trim1 trim2 trim3 vdd vss stage3
.ends core
