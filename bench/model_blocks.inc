* ---------------------------------------------------------------------------
* model_blocks.inc  block benches of the model's parameters
* ---------------------------------------------------------------------------
* bench/model.py includes this after the corner's header and cells netlist,
* adds one instance of every core element and runs bench/trim_search.inc
* before its analyses.

.include bench/fixture.inc
.include bench/trim_lines.inc
.include bench/band_lines.inc
.include bench/inverter.inc

vsupply vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Filter, positive sequence, normal order, pads off
* ---------------------------------------------------------------------------

vs0   s0   vcm dc 0 ac 1 0
vs90  s90  vcm dc 0 ac 1 -90
vs180 s180 vcm dc 0 ac 1 -180
vs270 s270 vcm dc 0 ac 1 -270
vswap swapd 0 0
vsel1 sel1d 0 0
vsel2 sel2d 0 0
vsel3 sel3d 0 0

* ---------------------------------------------------------------------------
* Gates at the common mode
* ---------------------------------------------------------------------------
* A replica of its own sets the level, buffered so that the AC drive of the
* gates returns to ground and the filter's vcm stays unloaded. Phase 0 of
* each block carries 1 mV across its gate for the on-resistance, and the
* same AC on both sides for the side capacitance.

xreplica_gates vcm_gates vdd 0 replica
ecm cm 0 vcm_gates 0 1

vsw_in0   sw_in0   cm dc 1m ac 1
vsw_a0    sw_a0    cm dc 0  ac 1
vsw_in90  sw_in90  cm dc 0
vsw_in180 sw_in180 cm dc 0
vsw_in270 sw_in270 cm dc 0
vsw_a90   sw_a90   cm dc 0
vsw_a180  sw_a180  cm dc 0
vsw_a270  sw_a270  cm dc 0
xswitch_gates sw_in0 sw_in90 sw_in180 sw_in270 sw_a0 sw_a90 sw_a180 sw_a270 0 vdd 0 phase_switch

* stage 2 on the pads
vmux_y2   mux_y2_0 cm dc 1m ac 1
vmux_pad0 mux_pad0 cm dc 0  ac 1
vmux_sel  mux_sel  0  {vdd}
xmux_gates mux_cm mux_cm mux_cm mux_cm mux_y2_0 mux_cm mux_cm mux_cm
+ mux_cm mux_cm mux_cm mux_cm mux_pad0 mux_cm mux_cm mux_cm 0 mux_sel 0 vdd 0 tap_mux
vmux_cm   mux_cm   cm dc 0
