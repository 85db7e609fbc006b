startup: settling of vcm and every stage after a 1 us and a 10 ns supply ramp
* ---------------------------------------------------------------------------
* startup.sp  power-up settling of the self-biased blocks
* ---------------------------------------------------------------------------

.include bench/fixture.inc
.include bench/trim_lines.inc
.include bench/band_lines.inc

.param ramp = 1u

vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

vs0   s0   vcm dc 0 ac 1 0
vs90  s90  vcm dc 0 ac 1 -90
vs180 s180 vcm dc 0 ac 1 -180
vs270 s270 vcm dc 0 ac 1 -270

vswap swapd 0 0
vsel1 sel1d 0 0
vsel2 sel2d 0 0
vsel3 sel3d 0 0

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
.include bench/trim_search.inc

* Start from a dead circuit, not from its operating point. The 1 us ramp
* is the specified one. The 10 ns ramp shows the self-biased loops alone,
* since the slow ramp's figure mostly follows the supply. Setting 1 holds
* the slowest pole of every setting (0.20 MHz in stage 3, design/bands.py),
* so it bounds the narrow settings.
foreach setting 0 1
  alterparam band_setting = $setting
  foreach run 1u 10n
    alterparam ramp = $run
    reset
    * 12 us resolves a settling time of up to 11 us, past the 10 us limit,
    * since the figure is read against the last 1 us. A 10 ns step moved
    * the figures by at most 0.6 ns against 5 ns at ss_m20C_1v08.
    tran 10n 12u 0 10n uic
    linearize v(vcm) v(xdut.y1_0) v(xdut.y1_90) v(xdut.y1_180) v(xdut.y1_270)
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
    let y3_0 = v(out0)
    let y3_90 = v(out90)
    let y3_180 = v(out180)
    let y3_270 = v(out270)
    wrdata startup_setting{$setting}_{$run}.txt v(vcm) y1_0 y1_90 y1_180 y1_270 y2_0 y2_90 y2_180 y2_270
    + y3_0 y3_90 y3_180 y3_270
  end
end
.endc
.end
