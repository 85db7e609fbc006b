* ---------------------------------------------------------------------------
* pads_taps.inc  every tap at 2 MHz, direct and through swap, control lines
* ---------------------------------------------------------------------------
* Included inside .control after the trim search, with the sources of
* bench/sources.inc. For each tap, writes pads_tapN_pos.txt and
* pads_tapN_neg.txt (both signs, swap off) and pads_tapN_swap.txt (the
* positive source through swap, as a tester has it), each with the tap's
* stage outputs, the last stage and the pads. The tap and swap lines move
* by alter, and come back to pads off, normal order, positive sequence.

setplot const
let pads_vdd = @vsupply[dc]
foreach step 1 2 3
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  alter vsel{$step} dc = pads_vdd

  * direct image, both signs, swap off
  alter vswap dc = 0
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
  destroy $curplot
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
  destroy $curplot

  * image through swap, positive source as a tester has it
  alter vswap dc = pads_vdd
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
  destroy $curplot
end
alter vswap dc = 0
alter vsel1 dc = 0
alter vsel2 dc = 0
alter vsel3 dc = 0
