switch: trim transmission gate at the gate node's level, corner and trim conditions
* ---------------------------------------------------------------------------
* switch.sp  on-resistance and capacitance of a trim gate
* ---------------------------------------------------------------------------
* One nmos and one pmos of 10/0.5 um in 4 fingers each, biased at the
* replica's level as the stage gate nodes are. The figures are per um of
* the device's own width, first at the corner and then at the tester's
* condition (27 C, 1.20 V) with the corner's process. design/kit.py keeps
* them for the element design.

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
xreplica vcm vdd 0 replica

* on-resistance, 1 mV across each device
vnmos nd vcm dc 1m
xmn nd high vcm 0 sg13_lv_nmos w=10u l=0.5u ng=4 ad=1.52p as=2.28p pd=12.16u ps=18.24u
vpmos pd vcm dc 1m
xmp pd 0 vcm high sg13_lv_pmos w=10u l=0.5u ng=4 ad=1.52p as=2.28p pd=12.16u ps=18.24u

* capacitance of a whole gate, both channel ends on one node, on and off
vcon con vcm dc 0 ac 1
xmn_on con high con 0 sg13_lv_nmos w=10u l=0.5u ng=4 ad=1.52p as=2.28p pd=12.16u ps=18.24u
xmp_on con 0 con high sg13_lv_pmos w=10u l=0.5u ng=4 ad=1.52p as=2.28p pd=12.16u ps=18.24u
vcoff coff vcm dc 0 ac 1
xmn_off coff 0 coff 0 sg13_lv_nmos w=10u l=0.5u ng=4 ad=1.52p as=2.28p pd=12.16u ps=18.24u
xmp_off coff high coff high sg13_lv_pmos w=10u l=0.5u ng=4 ad=1.52p as=2.28p pd=12.16u ps=18.24u

.control
let width = 10e-6
let omega = 2 * pi * 1e6
let vcorner = @vsupply[dc]
set tcorner = $temp

* corner
op
let node_v = v(vcm)
let nmos_ohm_um = 1e-3 / (-i(vnmos)) * width * 1e6
let pmos_ohm_um = 1e-3 / (-i(vpmos)) * width * 1e6
echo "node_v = $&node_v"
echo "nmos_ohm_um = $&nmos_ohm_um"
echo "pmos_ohm_um = $&pmos_ohm_um"
ac lin 1 1meg 1meg
let on_ff_um = abs(i(vcon)) / omega / (2 * width) * 1e9
let off_ff_um = abs(i(vcoff)) / omega / (2 * width) * 1e9
echo "on_ff_um = $&on_ff_um"
echo "off_ff_um = $&off_ff_um"

* tester's condition
option temp=27
alter vsupply dc = 1.2
alter vhigh dc = 1.2
op
let trim_node_v = v(vcm)
let trim_nmos_ohm_um = 1e-3 / (-i(vnmos)) * width * 1e6
let trim_pmos_ohm_um = 1e-3 / (-i(vpmos)) * width * 1e6
echo "trim_node_v = $&trim_node_v"
echo "trim_nmos_ohm_um = $&trim_nmos_ohm_um"
echo "trim_pmos_ohm_um = $&trim_pmos_ohm_um"
option temp=$tcorner
alter vsupply dc = $&vcorner
alter vhigh dc = $&vcorner
.endc
.end
