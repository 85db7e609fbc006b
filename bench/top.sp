top: whole circuit with ppf_ctrl, every tap read at the pads at 2 MHz
* ---------------------------------------------------------------------------
* top.sp  filter, test mode and controller together
* ---------------------------------------------------------------------------
* Run by bench/top.py after its trim search, with the frames that write the
* code found and the controller's d_cosim path filled in.

.include bench/fixture.inc
.include spice/ppf_ctrl_cosim.spice
.include bench/top_frames.inc

* 1 us supply ramp, rst_n held low until 2 us by the frames
vsupply vdd 0 pwl(0 0 1u {vdd})

* positive sequence on vcm, 50 mV peak
vs0   s0   vcm dc 0 sin(0 0.05 2meg 0 0 0)
vs90  s90  vcm dc 0 sin(0 0.05 2meg 0 0 -90)
vs180 s180 vcm dc 0 sin(0 0.05 2meg 0 0 -180)
vs270 s270 vcm dc 0 sin(0 0.05 2meg 0 0 -270)

* controller drives swap, the mux and the trim through the fixture's 100 ohm
xframes rst_n sclk csn sdi 0 top_frames
xctrl rst_n sclk csn sdi sdo swapd sel1d sel2d sel3d trim0d trim1d trim2d trim3d
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11
+ band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23
+ vdd 0 ppf_ctrl_cosim
csdo sdo 0 10p

* The blocks take no BAND yet, so the group enables end here, each on the
* 100 fF that ctrl_seq puts on every output.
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

* pads and the three stage outputs that each tap is held to
.options method=gear reltol=1e-4
.save v(pad0) v(pad90) v(pad180) v(pad270) v(sdo)
+ v(xdut.y1_0) v(xdut.y1_90) v(xdut.y1_180) v(xdut.y1_270)
+ v(xdut.y2_0) v(xdut.y2_90) v(xdut.y2_180) v(xdut.y2_270)
+ v(out0) v(out90) v(out180) v(out270)
* 5 ns holds 100 points a 2 MHz period. With the drawn core a 2 ns step
* took twice the time and moved irr_db by 0.3 dB at tt_27C_1v20.
.tran 5n {frames_stop} 0 5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata sdo.txt v(sdo)
linearize v(pad0) v(pad90) v(pad180) v(pad270)
+ v(xdut.y1_0) v(xdut.y1_90) v(xdut.y1_180) v(xdut.y1_270)
+ v(xdut.y2_0) v(xdut.y2_90) v(xdut.y2_180) v(xdut.y2_270)
+ v(out0) v(out90) v(out180) v(out270)
let y1_0 = v(xdut.y1_0)
let y1_90 = v(xdut.y1_90)
let y1_180 = v(xdut.y1_180)
let y1_270 = v(xdut.y1_270)
let y2_0 = v(xdut.y2_0)
let y2_90 = v(xdut.y2_90)
let y2_180 = v(xdut.y2_180)
let y2_270 = v(xdut.y2_270)
wrdata top.txt v(pad0) v(pad90) v(pad180) v(pad270) y1_0 y1_90 y1_180 y1_270
+ y2_0 y2_90 y2_180 y2_270 v(out0) v(out90) v(out180) v(out270)
.endc
.end
