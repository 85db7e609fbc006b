noise: output noise at 2 MHz, referred to the input
* ---------------------------------------------------------------------------
* noise.sp  noise at out0 and the positive-sequence gain
* ---------------------------------------------------------------------------

.include bench/fixture.inc
.include bench/trim_lines.inc
.include bench/band_lines.inc

vsupply vdd 0 {vdd}

vs0   s0   vcm dc 0 ac 1 0
vs90  s90  vcm dc 0 ac 1 -90
vs180 s180 vcm dc 0 ac 1 -180
vs270 s270 vcm dc 0 ac 1 -270

vswap swapd 0 0
vsel1 sel1d 0 0
vsel2 sel2d 0 0
vsel3 sel3d 0 0

* KLU gives wrong .noise results here
.options sparse

.control
set wr_singlescale
set wr_vecnames
.include bench/trim_search.inc

ac dec 20 1meg 4meg
wrdata ac_pos.txt v(out0) v(out90) v(out180) v(out270)

noise v(out0) vs0 dec 20 1meg 4meg
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end
