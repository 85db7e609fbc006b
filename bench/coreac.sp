coreac: drawn core in the filter, response at both signs of frequency
* ---------------------------------------------------------------------------
* coreac.sp  the drawn core between the filter's other blocks
* ---------------------------------------------------------------------------
* The core is the only cell here, so the replica, phase_switch and tap_mux
* come from their schematics. The part is trimmed as the tester does it,
* at the pads through phase_switch and tap_mux, and then swept with the
* pads off.

.include spice/hinv.spice
.include spice/replica.spice
.include spice/phase_switch.spice
.include spice/tap_mux.spice
.include bench/fixture.inc
.include bench/trim_lines.inc
.include bench/band_lines.inc
.include bench/ac_run.inc
.end
