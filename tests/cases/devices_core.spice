* devices_core.spice  small banked core for bench/devices.py
* hinv: 2 + 2 fingers; stage: 2 rppd, 2 cap_cmim, 1 + 1 switch, one hinv;
* core: two stages and one flat card. nmos 2 * (2 + 1) + 1 = 7, pmos 6,
* cap_cmim 4, rppd 4: 21 devices.
.subckt hinv in out vdd vss
xmn out in vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xmp out in vdd vdd sg13_lv_pmos w=8u l=0.5u
+ ng=2
.ends hinv
.subckt stage a y en enb vdd vss
xr1 a n vss rppd w=1u l=10u b=1
xr2 y n vss rppd w=1u l=10u b=1
xc1a n a cap_cmim w=10u l=10u
xc1b t a cap_cmim w=10u l=10u
xmn_g n en t vss sg13_lv_nmos w=2u l=0.5u ng=1
xmp_g n enb t vdd sg13_lv_pmos w=1u l=0.5u
xinv n y vdd vss hinv
.ends stage
.subckt core a y1 y2 en enb vdd vss
xstage1 a y1 en enb vdd vss stage
xstage2 y1 y2 en enb vdd vss stage
xmn_tie vss vss vss vss sg13_lv_nmos w=2u l=0.5u
.ends core
