pads: image rejection at 2 MHz at the pads against each tap's own stage outputs
* ---------------------------------------------------------------------------
* pads.sp  image read through swap and the test pads, every tap
* ---------------------------------------------------------------------------

.include bench/fixture.inc
.include bench/trim_lines.inc
.include bench/band_lines.inc

.param swapon = 0 tap = 3

vsupply vdd 0 {vdd}

* positive sequence
vs0   s0   vcm dc 0 ac 1 0
vs90  s90  vcm dc 0 ac 1 -90
vs180 s180 vcm dc 0 ac 1 -180
vs270 s270 vcm dc 0 ac 1 -270

* one tap on the pads
vswap swapd 0 {vdd * swapon}
vsel1 sel1d 0 {tap == 1 ? vdd : 0}
vsel2 sel2d 0 {tap == 2 ? vdd : 0}
vsel3 sel3d 0 {tap == 3 ? vdd : 0}

.control
set wr_singlescale
set wr_vecnames
.include bench/trim_search.inc

foreach step 1 2 3

  * direct image, both signs, swap off
  alterparam tap = $step
  alterparam swapon = 0
  reset
  alter @vs90[acphase] = -90
  alter @vs270[acphase] = -270
  ac lin 1 2meg 2meg
  let y1_0 = v(xdut.y1_0)
  let y1_90 = v(xdut.y1_90)
  let y1_180 = v(xdut.y1_180)
  let y1_270 = v(xdut.y1_270)
  let y2_0 = v(xdut.y2_0)
  let y2_90 = v(xdut.y2_90)
  let y2_180 = v(xdut.y2_180)
  let y2_270 = v(xdut.y2_270)
  wrdata pads_tap{$step}_pos.txt y1_0 y1_90 y1_180 y1_270 y2_0 y2_90 y2_180 y2_270
  + v(out0) v(out90) v(out180) v(out270) v(pad0) v(pad90) v(pad180) v(pad270)
  alter @vs90[acphase] = 90
  alter @vs270[acphase] = 270
  ac lin 1 2meg 2meg
  let y1_0 = v(xdut.y1_0)
  let y1_90 = v(xdut.y1_90)
  let y1_180 = v(xdut.y1_180)
  let y1_270 = v(xdut.y1_270)
  let y2_0 = v(xdut.y2_0)
  let y2_90 = v(xdut.y2_90)
  let y2_180 = v(xdut.y2_180)
  let y2_270 = v(xdut.y2_270)
  wrdata pads_tap{$step}_neg.txt y1_0 y1_90 y1_180 y1_270 y2_0 y2_90 y2_180 y2_270
  + v(out0) v(out90) v(out180) v(out270) v(pad0) v(pad90) v(pad180) v(pad270)

  * image through swap, positive source as a tester has it
  alterparam swapon = 1
  reset
  alter @vs90[acphase] = -90
  alter @vs270[acphase] = -270
  ac lin 1 2meg 2meg
  let y1_0 = v(xdut.y1_0)
  let y1_90 = v(xdut.y1_90)
  let y1_180 = v(xdut.y1_180)
  let y1_270 = v(xdut.y1_270)
  let y2_0 = v(xdut.y2_0)
  let y2_90 = v(xdut.y2_90)
  let y2_180 = v(xdut.y2_180)
  let y2_270 = v(xdut.y2_270)
  wrdata pads_tap{$step}_swap.txt y1_0 y1_90 y1_180 y1_270 y2_0 y2_90 y2_180 y2_270
  + v(out0) v(out90) v(out180) v(out270) v(pad0) v(pad90) v(pad180) v(pad270)
end
.endc
.end
