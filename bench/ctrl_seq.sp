ctrl_seq: ppf_ctrl alone through d_cosim on the top bench's frames
* ---------------------------------------------------------------------------
* ctrl_seq.sp  controller alone on the top bench's frames
* ---------------------------------------------------------------------------
* sdo.txt is judged by python3 bench/frames.py check.

.include spice/ppf_ctrl_cosim.spice
.include bench/top_frames.inc

* supply ramp
vsupply vdd 0 pwl(0 0 1u {vdd})

xframes rst_n sclk csn sdi 0 top_frames
xctrl rst_n sclk csn sdi sdo swap sel1 sel2 sel3 trim0 trim1 trim2 trim3 vdd 0 ppf_ctrl_cosim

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

.tran 1n {frames_stop}

.control
save v(sdo)
run
set wr_singlescale
set wr_vecnames
wrdata sdo.txt v(sdo)
.endc
.end
