bands: narrow BAND settings at both signs of frequency, trimmed in setting 0
* ---------------------------------------------------------------------------
* bands.sp  response of every narrow setting over its band
* ---------------------------------------------------------------------------
* bench/measure.py bands reads bands_N_pos.txt and bands_N_neg.txt of
* settings 1 to 4.

.include bench/fixture.inc
.include bench/trim_lines.inc
.include bench/band_lines.inc

vsupply vdd 0 {vdd}

* positive sequence, in90 lags in0
vs0   s0   vcm dc 0 ac 1 0
vs90  s90  vcm dc 0 ac 1 -90
vs180 s180 vcm dc 0 ac 1 -180
vs270 s270 vcm dc 0 ac 1 -270

* normal order, pads off
vswap swapd 0 0
vsel1 sel1d 0 0
vsel2 sel2d 0 0
vsel3 sel3d 0 0

.control
set wr_singlescale
set wr_vecnames
.include bench/trim_search.inc

* sweep of each setting, 3 % beyond both edges of its band
setplot const
compose band_low  values 0.5e6 1e6 2e6 4e6
compose band_high values 1.5e6 3e6 6e6 12e6
let band_index = 0

* The code found stays through reset, since the search set it by
* alterparam. The sources' phases come back from the netlist.
foreach setting 1 2 3 4
  alterparam band_setting = $setting
  reset
  setplot const
  let sweep_low = band_low[band_index] / 1.03
  let sweep_high = band_high[band_index] * 1.03
  echo "bands: setting $setting, lines $&@vband3[dc] $&@vband9[dc] $&@vband19[dc], trim $&@vtrim0[dc] $&@vtrim1[dc] $&@vtrim2[dc] $&@vtrim3[dc]"
  ac dec 100 $&sweep_low $&sweep_high
  wrdata bands_{$setting}_pos.txt v(out0) v(out90) v(out180) v(out270)

  * negative sequence
  alter @vs90[acphase] = 90
  alter @vs270[acphase] = 270
  ac dec 100 $&sweep_low $&sweep_high
  wrdata bands_{$setting}_neg.txt v(out0) v(out90) v(out180) v(out270)
  let band_index = band_index + 1
end
.endc
.end
