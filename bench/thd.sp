thd: distortion at 150 mV peak on every input pin, 2 MHz
* ---------------------------------------------------------------------------
* thd.sp  distortion at the outputs, 2 MHz
* ---------------------------------------------------------------------------

.include bench/fixture.inc
.include bench/trim_lines.inc
.include bench/band_lines.inc

vsupply vdd 0 {vdd}

* positive sequence on vcm, amplitude set below
vs0   s0   vcm dc 0 ac 1 0    sin(0 0.15 2meg 0 0 0)
vs90  s90  vcm dc 0 ac 1 -90  sin(0 0.15 2meg 0 0 -90)
vs180 s180 vcm dc 0 ac 1 -180 sin(0 0.15 2meg 0 0 -180)
vs270 s270 vcm dc 0 ac 1 -270 sin(0 0.15 2meg 0 0 -270)

* normal order, pads off
vswap swapd 0 0
vsel1 sel1d 0 0
vsel2 sel2d 0 0
vsel3 sel3d 0 0

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
.include bench/trim_search.inc

* Setting 1 bounds the narrow settings: at 2 MHz, just above its band, its
* inner nodes swing the most (about 220 mV peak at the slow corners by the
* nodal model of design/bands.py, against 185 mV in setting 2 and 130 mV in
* setting 0).
setplot const
let inner_most = 0
foreach setting 0 1
  alterparam band_setting = $setting
  reset

  * The 1 kohm source and the input admittance leave 0.90 to 0.97 of the
  * source at the pin. Scale the source so that the pin carries 150 mV peak,
  * with 0.5 % over so that the smallest pin stays above the 148 mV floor.
  ac lin 1 2meg 2meg
  let pin = mag(v(in0))
  foreach node in90 in180 in270
    if mag(v($node)) < pin
      let pin = mag(v($node))
    end
  end
  let amp = 0.150 * 1.005 / pin
  echo "setting{$setting}_source_v = $&amp"
  alter @vs0[sin]   = [ 0 $&amp 2meg 0 0 0 ]
  alter @vs90[sin]  = [ 0 $&amp 2meg 0 0 -90 ]
  alter @vs180[sin] = [ 0 $&amp 2meg 0 0 -180 ]
  alter @vs270[sin] = [ 0 $&amp 2meg 0 0 -270 ]

  * The outputs settle with the lowest pole, about 0.75 us at ss_m20C_1v08
  * in setting 0 and 0.78 us at nominal RC in setting 1, and drift 0.28 mV
  * over a window at 4 to 6 us in setting 0. Over the window at 10 to 12 us
  * they drifted less than 1 uV in either setting at ss_m20C_1v08. A 2 ns
  * step holds 250 points a period; against 1 ns it moved thd_dbc by
  * 0.0003 dB at ss_m20C_1v08 (-41.1218 against -41.1215) in half the time.
  tran 2n 12u 0 2n

  * swing at the inner stage outputs, against the 250 mV peak budget
  let inner_peak = 0
  foreach node xdut.y1_0 xdut.y1_90 xdut.y1_180 xdut.y1_270 xdut.y2_0 xdut.y2_90 xdut.y2_180 xdut.y2_270
    meas tran swing pp v($node) from=10u to=12u
    if swing / 2 > inner_peak
      let inner_peak = swing / 2
    end
  end
  let inner_peak_mv = 1e3 * inner_peak
  echo "setting{$setting}_inner_peak_mv = $&inner_peak_mv"
  if inner_peak_mv > inner_most
    let inner_most = inner_peak_mv
  end

  linearize v(in0) v(in90) v(in180) v(in270) v(out0) v(out90) v(out180) v(out270)
  wrdata thd_setting{$setting}.txt v(in0) v(in90) v(in180) v(in270) v(out0) v(out90) v(out180) v(out270)
end
echo "inner_peak_mv = $&inner_most"
.endc
.end
