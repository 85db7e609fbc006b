* ---------------------------------------------------------------------------
* trim_search.inc  tester's trim search, control lines
* ---------------------------------------------------------------------------
* Included inside .control after the deck has set up its circuit. The deck
* must hold vsupply, vs0 to vs270, vswap, vsel1 to vsel3 and vtrim0 to
* vtrim3 as bench/fixture.inc and bench/trim_lines.inc name them. The part is trimmed as the tester does it: 27 C, 1.20 V, a
* 2.00 MHz positive sequence, swap set, tap 3 on the pads, every code, and
* the code with the smallest image at the pads is kept. The deck's own
* temperature, supply, control levels and AC sources come back afterwards,
* so every analysis after this runs at the corner with the code found.

* Every vector lives in the const plot, so it outlives each analysis's plot.
* Each AC point's plot is destroyed once read: on the extracted core a plot
* holds about 10 MB, and the search's points took 1.6 GB.
setplot const
let trim_image = 0
let trim_wanted = 0
let trim_reading = 0

* tester's condition
set trim_temp = $temp
let trim_vdd = @vsupply[dc]
let trim_swap = @vswap[dc]
let trim_sel1 = @vsel1[dc]
let trim_sel2 = @vsel2[dc]
let trim_sel3 = @vsel3[dc]
let trim_mag0 = @vs0[acmag]
let trim_mag90 = @vs90[acmag]
let trim_mag180 = @vs180[acmag]
let trim_mag270 = @vs270[acmag]
let trim_phase0 = @vs0[acphase]
let trim_phase90 = @vs90[acphase]
let trim_phase180 = @vs180[acphase]
let trim_phase270 = @vs270[acphase]
option temp=27
alter vsupply dc = 1.2
alter vsel1 dc = 0
alter vsel2 dc = 0
alter vsel3 dc = 1.2
alter @vs0[acmag] = 1
alter @vs90[acmag] = 1
alter @vs180[acmag] = 1
alter @vs270[acmag] = 1
alter @vs0[acphase] = 0
alter @vs90[acphase] = -90
alter @vs180[acphase] = -180
alter @vs270[acphase] = -270

* wanted, once, at the code that the deck starts with
* The tester keeps the code of the smallest image, so the wanted reading
* only scales the printed rejection. It moves by 0.9 dB over the codes
* (ac, extracted core), and a point at every code doubled the search time.
alter vswap dc = 0
ac lin 1 2meg 2meg
let trim_wanted = (abs(v(pad0)) + abs(v(pad90)) + abs(v(pad180)) + abs(v(pad270))) / 4
destroy $curplot

* every code, image with swap set
let trim_best = 1e30
let trim_code = -1
let trim_try = 0
while trim_try < 16
  let trim_b0 = trim_try - 2 * floor(trim_try / 2)
  let trim_b1 = floor(trim_try / 2) - 2 * floor(trim_try / 4)
  let trim_b2 = floor(trim_try / 4) - 2 * floor(trim_try / 8)
  let trim_b3 = floor(trim_try / 8)
  alter vtrim0 dc = 1.2 * trim_b0
  alter vtrim1 dc = 1.2 * trim_b1
  alter vtrim2 dc = 1.2 * trim_b2
  alter vtrim3 dc = 1.2 * trim_b3
  alter vswap dc = 1.2
  ac lin 1 2meg 2meg
  let trim_image = (abs(v(pad0)) + abs(v(pad90)) + abs(v(pad180)) + abs(v(pad270))) / 4
  destroy $curplot
  let trim_reading = 20 * log10(trim_wanted / trim_image)
  echo "trim search: code $&trim_try image $&trim_image rejection $&trim_reading dB"
  if trim_image < trim_best
    let trim_best = trim_image
    let trim_code = trim_try
  end
  let trim_try = trim_try + 1
end
if trim_code < 0
  echo "Error: trim search found no code"
  quit 1
end
echo "trim_code = $&trim_code"

* the corner again, with the code found; alter sets the code now, and
* alterparam keeps it for a deck that resets its circuit later
let trim_b0 = trim_code - 2 * floor(trim_code / 2)
let trim_b1 = floor(trim_code / 2) - 2 * floor(trim_code / 4)
let trim_b2 = floor(trim_code / 4) - 2 * floor(trim_code / 8)
let trim_b3 = floor(trim_code / 8)
alterparam trimbit0 = $&trim_b0
alterparam trimbit1 = $&trim_b1
alterparam trimbit2 = $&trim_b2
alterparam trimbit3 = $&trim_b3
option temp=$trim_temp
alter vsupply dc = $&trim_vdd
alter vswap dc = $&trim_swap
alter vsel1 dc = $&trim_sel1
alter vsel2 dc = $&trim_sel2
alter vsel3 dc = $&trim_sel3
alter @vs0[acmag] = $&trim_mag0
alter @vs90[acmag] = $&trim_mag90
alter @vs180[acmag] = $&trim_mag180
alter @vs270[acmag] = $&trim_mag270
alter @vs0[acphase] = $&trim_phase0
alter @vs90[acphase] = $&trim_phase90
alter @vs180[acphase] = $&trim_phase180
alter @vs270[acphase] = $&trim_phase270
alter vtrim0 dc = trim_vdd * trim_b0
alter vtrim1 dc = trim_vdd * trim_b1
alter vtrim2 dc = trim_vdd * trim_b2
alter vtrim3 dc = trim_vdd * trim_b3
