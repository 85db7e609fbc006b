gates: on-resistance of the transmission gates over vcm +-250 mV
* ---------------------------------------------------------------------------
* gates.sp  on-resistance sweep of phase_switch and tap_mux
* ---------------------------------------------------------------------------

.include spice/hinvpolyphase.spice

vsupply vdd 0 {vdd}
xreplica vcm vdd 0 replica

* common level, swept around vcm
voffset cm vcm dc 0

* phase_switch, straight paths, 1 mV across each
vin0   in0   cm dc 1m
vin90  in90  cm dc 1m
vin180 in180 cm dc 1m
vin270 in270 cm dc 1m
va0    a0    cm dc 0
va90   a90   cm dc 0
va180  a180  cm dc 0
va270  a270  cm dc 0
vswap  swap  0  dc 0
xswitch in0 in90 in180 in270 a0 a90 a180 a270 swap vdd 0 phase_switch

* phase_switch, crossed paths, swap high
* in270 sits 1 mV below cm, so a path left straight shows as a negative
* resistance.
vxin0   xin0   cm dc 1m
vxin90  xin90  cm dc 1m
vxin180 xin180 cm dc 1m
vxin270 xin270 cm dc -1m
vxa0    xa0    cm dc 0
vxa90   xa90   cm dc 0
vxa180  xa180  cm dc 0
vxa270  xa270  cm dc 0
vxswap  xswap  0  dc {vdd}
xcrossed xin0 xin90 xin180 xin270 xa0 xa90 xa180 xa270 xswap vdd 0 phase_switch

* tap_mux, stage 2 on the pads
vy2_0   y2_0   cm dc 1m
vy2_90  y2_90  cm dc 1m
vy2_180 y2_180 cm dc 1m
vy2_270 y2_270 cm dc 1m
vpad0   pad0   cm dc 0
vpad90  pad90  cm dc 0
vpad180 pad180 cm dc 0
vpad270 pad270 cm dc 0
vsel1 sel1 0 dc 0
vsel2 sel2 0 dc {vdd}
vsel3 sel3 0 dc 0
xmux y1_0 y1_90 y1_180 y1_270 y2_0 y2_90 y2_180 y2_270
+ y3_0 y3_90 y3_180 y3_270 pad0 pad90 pad180 pad270 sel1 sel2 sel3 vdd 0 tap_mux
rtie1_0 y1_0 cm 1meg
rtie1_90 y1_90 cm 1meg
rtie1_180 y1_180 cm 1meg
rtie1_270 y1_270 cm 1meg
rtie3_0 y3_0 cm 1meg
rtie3_90 y3_90 cm 1meg
rtie3_180 y3_180 cm 1meg
rtie3_270 y3_270 cm 1meg

.control
dc voffset -0.25 0.25 0.01
let ron_switch = 1m / i(va0)
let ron_switch90 = 1m / i(va90)
let ron_cross90 = 1m / i(vxa270)
let ron_cross270 = -1m / i(vxa90)
let ron_mux = 1m / i(vpad0)
meas dc switch_vcm_ohm find ron_switch at=0
meas dc switch_min_ohm min ron_switch
meas dc switch_max_ohm max ron_switch
meas dc switch90_min_ohm min ron_switch90
meas dc switch90_max_ohm max ron_switch90
meas dc cross90_min_ohm min ron_cross90
meas dc cross90_max_ohm max ron_cross90
meas dc cross270_min_ohm min ron_cross270
meas dc cross270_max_ohm max ron_cross270
meas dc mux_min_ohm min ron_mux
meas dc mux_max_ohm max ron_mux
let switch_delta_ohm = switch_max_ohm - switch_min_ohm
let cross90_delta_ohm = cross90_max_ohm - cross90_min_ohm
let cross270_delta_ohm = cross270_max_ohm - cross270_min_ohm
let mux_delta_ohm = mux_max_ohm - mux_min_ohm
echo "switch_delta_ohm = $&switch_delta_ohm"
echo "cross90_delta_ohm = $&cross90_delta_ohm"
echo "cross270_delta_ohm = $&cross270_delta_ohm"
echo "mux_delta_ohm = $&mux_delta_ohm"
.endc
.end
