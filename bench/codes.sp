codes: image null of every stage at every trim code
* ---------------------------------------------------------------------------
* codes.sp  image nulls of the three stages at all 16 trim codes
* ---------------------------------------------------------------------------
* bench/measure.py codes reads codes_CODE_STAGE.txt. The row is relative to
* the reset code, so the corner needs no trim search.

.include bench/fixture.inc
.include bench/trim_lines.inc
.include bench/band_lines.inc

vsupply vdd 0 {vdd}

* negative sequence, in90 leads in0
vs0   s0   vcm dc 0 ac 1 0
vs90  s90  vcm dc 0 ac 1 90
vs180 s180 vcm dc 0 ac 1 180
vs270 s270 vcm dc 0 ac 1 270

* normal order, pads off
vswap swapd 0 0
vsel1 sel1d 0 0
vsel2 sel2d 0 0
vsel3 sel3d 0 0

.control
set wr_singlescale
set wr_vecnames
setplot const
let supply = @vsupply[dc]

* Windows of 0.6 to 1.65 times each stage's nominal zero (9.6009, 2.0000 and
* 0.4265 MHz) hold the null at every code and corner: the codes move it by
* -20 to +25 % and the RC corners by about as much again. 100 points a
* decade put the grid 2.3 % apart, and the null is interpolated between them.
let window_low = 0.6
let window_high = 1.65
let zero1 = 9.6009e6
let zero2 = 2.0e6
let zero3 = 0.4265e6

let code = 0
while code < 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  alter vtrim0 dc = supply * bit0
  alter vtrim1 dc = supply * bit1
  alter vtrim2 dc = supply * bit2
  alter vtrim3 dc = supply * bit3

  * A failed ac would leave the last plot for wrdata to write again, so
  * every plot is destroyed once written and a failed sweep writes no file.
  let low = zero1 * window_low
  let high = zero1 * window_high
  ac dec 100 $&low $&high
  wrdata codes_{$&code}_1.txt v(out0) v(out90) v(out180) v(out270)
  destroy all

  let low = zero2 * window_low
  let high = zero2 * window_high
  ac dec 100 $&low $&high
  wrdata codes_{$&code}_2.txt v(out0) v(out90) v(out180) v(out270)
  destroy all

  let low = zero3 * window_low
  let high = zero3 * window_high
  ac dec 100 $&low $&high
  wrdata codes_{$&code}_3.txt v(out0) v(out90) v(out180) v(out270)
  destroy all

  let code = code + 1
end
.endc
.end
