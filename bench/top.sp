top: whole circuit with ppf_ctrl, every tap read at the pads at 2 MHz, then tap 3 in BAND 2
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

* controller drives swap, the mux, the trim and the band lines through the
* fixture's 100 ohm
xframes rst_n sclk csn sdi 0 top_frames
xctrl rst_n sclk csn sdi sdo swapd sel1d sel2d sel3d trim0d trim1d trim2d trim3d
+ band0d band1d band2d band3d band4d band5d band6d band7d band8d band9d band10d band11d
+ band12d band13d band14d band15d band16d band17d band18d band19d band20d band21d
+ band22d band23d vdd 0 ppf_ctrl_cosim
csdo sdo 0 10p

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
