* ---------------------------------------------------------------------------
* hinv.spice  inverter transconductor, self-biased by its load
* ---------------------------------------------------------------------------
* L of 0.5 um keeps the devices above threshold at ss, 1.08 V, -20 C, because
* sg13_lv thresholds fall with length. Eight fingers a device let the layout
* interleave the four phases in common centroid: each device is drawn as four
* 2-finger PCells (source, drain, source) in the order A B C D D C B A A B C
* D D C B A of each inverter row, so a drain sits on one inner diffusion of
* each PCell (0.38 um long) and the sources on its two outer ones (0.34 um).
* Finger widths are on the 10 nm grid; the totals are within 0.3 % of the
* six-finger 17.4 um and 52.2 um of the element design (design/kit.py),
* whose current, gm and trip point the inverter bench finds within 1.3 %.

.subckt hinv in out vdd vss
* 17.44/0.5 um, 8 x 2.18 um: 0.370 mA at the trip point at typical (inverter bench),
* 13 inverters in 4.8 mA of the 5.0 mA budget
* ad = 4 x 0.38 x 2.18, as = 8 x 0.34 x 2.18, pd and ps the whole diffusion perimeters
xmn out in vss vss sg13_lv_nmos w=17.44u l=0.5u ng=8
+ ad=3.3136p as=5.9296p pd=20.48u ps=40.32u
* 52.24/0.5 um, 8 x 6.53 um: three times the nmos width puts the trip point near vdd/2
* at typical (0.540 V)
xmp out in vdd vdd sg13_lv_pmos w=52.24u l=0.5u ng=8
+ ad=9.9256p as=17.7616p pd=55.28u ps=109.92u
.ends hinv
