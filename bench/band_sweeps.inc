* ---------------------------------------------------------------------------
* band_sweeps.inc  every narrow setting over its band, control lines
* ---------------------------------------------------------------------------
* Included inside .control after the trim search, with the sources of
* bench/sources.inc. Writes bands_N_pos.txt and bands_N_neg.txt of settings
* 1 to 4, each swept 3 % beyond both edges of its band with the code found
* in setting 0, and leaves setting 0 and the positive sequence.

setplot const
compose band_low  values 0.5e6 1e6 2e6 4e6
compose band_high values 1.5e6 3e6 6e6 12e6
let band_index = 0
foreach setting 1 2 3 4
  setplot const
  let band_now = $setting
  .include bench/band_set.inc
  let sweep_low = band_low[band_index] / 1.03
  let sweep_high = band_high[band_index] * 1.03
  echo "bands: setting $setting, lines $&@vband3[dc] $&@vband9[dc] $&@vband19[dc], trim $&@vtrim0[dc] $&@vtrim1[dc] $&@vtrim2[dc] $&@vtrim3[dc]"
  alter @vs90[acphase] = -90
  alter @vs270[acphase] = -270
  ac dec 100 $&sweep_low $&sweep_high
  wrdata bands_{$setting}_pos.txt v(out0) v(out90) v(out180) v(out270)
  destroy $curplot

  * negative sequence
  alter @vs90[acphase] = 90
  alter @vs270[acphase] = 270
  ac dec 100 $&sweep_low $&sweep_high
  wrdata bands_{$setting}_neg.txt v(out0) v(out90) v(out180) v(out270)
  destroy $curplot
  setplot const
  let band_index = band_index + 1
end
setplot const
let band_now = 0
.include bench/band_set.inc
alter @vs90[acphase] = -90
alter @vs270[acphase] = -270
