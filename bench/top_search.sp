top_search: tester's trim search of the whole circuit
* ---------------------------------------------------------------------------
* top_search.sp  trim code for the top bench, found at the pads
* ---------------------------------------------------------------------------
* Run by bench/top.py before the transient, which writes the code found
* through the controller.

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

.control
.include bench/trim_search.inc
.endc
.end
