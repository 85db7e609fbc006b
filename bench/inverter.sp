inverter: hinv small-signal figures at its self-biased point
* ---------------------------------------------------------------------------
* inverter.sp  hinv current, gm, ro and capacitances at the trip point
* ---------------------------------------------------------------------------

.include spice/hinv.spice

.include bench/inverter.inc

.control
op
echo "vtrip_v = $&v(trip)"
let idd_ma = -1e3 * i(vbias)
print idd_ma

ac lin 1 1e6 1e6
let w = 2 * pi * 1e6
let gm_ms = -1e3 * real(i(vdrain1))
let cin_ff = imag(i(vgate1)) / w * -1e15
let cdg_ff = imag(i(vdrain1)) / w * 1e15
let ro_kohm = 1e-3 / real(-i(vdrain2))
let cout_ff = imag(-i(vdrain2)) / w * 1e15
let cgd_ff = imag(i(egate2)) / w * 1e15
let gain_vv = gm_ms * ro_kohm
print gm_ms ro_kohm gain_vv cin_ff cout_ff cgd_ff cdg_ff
.endc
.end
