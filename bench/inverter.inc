* ---------------------------------------------------------------------------
* inverter.inc  hinv biased at its trip point, gate or drain driven
* ---------------------------------------------------------------------------
* The including deck supplies hinv and the parameter vdd.

* self-biased reference
vbias vddb 0 {vdd}
xbias trip trip vddb 0 hinv

* gate driven, drain held at the trip point
vdd1 vdd1 0 {vdd}
egate1 gbias1 0 trip 0 1
vgate1 gate1 gbias1 dc 0 ac 1
edrain1 dbias1 0 trip 0 1
vdrain1 drain1 dbias1 dc 0
xgm gate1 drain1 vdd1 0 hinv

* drain driven, gate held at the trip point
* The gate current here gives Cgd as the gate sees it. The drain current of
* the first copy gives the transcapacitance Cdg, which is about four times
* larger.
vdd2 vdd2 0 {vdd}
egate2 gate2 0 trip 0 1
edrain2 dbias2 0 trip 0 1
vdrain2 drain2 dbias2 dc 0 ac 1
xro gate2 drain2 vdd2 0 hinv
