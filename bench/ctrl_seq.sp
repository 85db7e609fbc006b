ctrl_seq: ppf_ctrl alone through d_cosim on the top bench's frames
* ---------------------------------------------------------------------------
* ctrl_seq.sp  controller alone on the top bench's frames
* ---------------------------------------------------------------------------
* python3 bench/frames.py controller judges sdo.txt, the readback, and
* pins.txt, the level of every output pin ahead of each frame.

.include spice/ppf_ctrl_cosim.spice
.include bench/top_frames.inc

* supply ramp
vsupply vdd 0 pwl(0 0 1u {vdd})

xframes rst_n sclk csn sdi 0 top_frames
xctrl rst_n sclk csn sdi sdo swap sel1 sel2 sel3 trim0 trim1 trim2 trim3
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11
+ band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23
+ vdd 0 ppf_ctrl_cosim

* output loads
csdo  sdo  0 100f
cswap swap 0 100f
csel1 sel1 0 100f
csel2 sel2 0 100f
csel3 sel3 0 100f
ctrim0 trim0 0 100f
ctrim1 trim1 0 100f
ctrim2 trim2 0 100f
ctrim3 trim3 0 100f
cband0  band0  0 100f
cband1  band1  0 100f
cband2  band2  0 100f
cband3  band3  0 100f
cband4  band4  0 100f
cband5  band5  0 100f
cband6  band6  0 100f
cband7  band7  0 100f
cband8  band8  0 100f
cband9  band9  0 100f
cband10 band10 0 100f
cband11 band11 0 100f
cband12 band12 0 100f
cband13 band13 0 100f
cband14 band14 0 100f
cband15 band15 0 100f
cband16 band16 0 100f
cband17 band17 0 100f
cband18 band18 0 100f
cband19 band19 0 100f
cband20 band20 0 100f
cband21 band21 0 100f
cband22 band22 0 100f
cband23 band23 0 100f

.tran 1n {frames_stop}

.control
save v(sdo) v(swap) v(sel1) v(sel2) v(sel3) v(trim0) v(trim1) v(trim2) v(trim3)
+ v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6) v(band7)
+ v(band8) v(band9) v(band10) v(band11) v(band12) v(band13) v(band14) v(band15)
+ v(band16) v(band17) v(band18) v(band19) v(band20) v(band21) v(band22) v(band23)
run
set wr_singlescale
set wr_vecnames
wrdata sdo.txt v(sdo)
wrdata pins.txt v(swap) v(sel1) v(sel2) v(sel3) v(trim0) v(trim1) v(trim2) v(trim3)
+ v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6) v(band7)
+ v(band8) v(band9) v(band10) v(band11) v(band12) v(band13) v(band14) v(band15)
+ v(band16) v(band17) v(band18) v(band19) v(band20) v(band21) v(band22) v(band23)
.endc
.end
