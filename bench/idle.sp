idle: supply current with the inputs at vcm
* ---------------------------------------------------------------------------
* idle.sp  supply current after power-up, no signal
* ---------------------------------------------------------------------------

.include bench/fixture.inc
.include bench/trim_lines.inc
.include bench/band_lines.inc

* 1 us supply ramp
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})

vs0   s0   vcm dc 0 ac 1 0
vs90  s90  vcm dc 0 ac 1 -90
vs180 s180 vcm dc 0 ac 1 -180
vs270 s270 vcm dc 0 ac 1 -270

* power-up state: normal order, pads off
vswap swapd 0 0
vsel1 sel1d 0 0
vsel2 sel2d 0 0
vsel3 sel3d 0 0

.control
option method=gear reltol=1e-4
.include bench/trim_search.inc

* The current is read from a transient, because a failed operating point
* would turn into a transient one without notice.
tran 10n 20u 0 10n
meas tran idd_avg avg i(vsupply) from=15u to=20u
let idd_ma = -1e3 * idd_avg
echo "idd_ma = $&idd_ma"
.endc
.end
