* ---------------------------------------------------------------------------
* loops_extracted_core.spice  flat core in the extracted style, loops test
* ---------------------------------------------------------------------------
* One finger a device line and nets named xstageK_nP, as Magic writes the
* drawn core. Each inverter here has one nmos and two pmos fingers.

.subckt core a0 a90 a180 a270 y1_0 y1_90 y1_180 y1_270 y2_0 y2_90 y2_180 y2_270
+ y3_0 y3_90 y3_180 y3_270 vdd vss
X0 y1_0 xstage1_n0 vss vss sg13_lv_nmos ad=0.4142p pd=2.56u as=0.7412p ps=5.04u w=2.18u l=0.5u pre_layout=0
X1 vdd xstage1_n0 y1_0 vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X2 y1_0 xstage1_n0 vdd vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X3 xstage1_n0 a90 cap_cmim l=19.51u w=19.51u
X4 y1_0 net_1_0 vss rppd l=39.04u w=1u b=3
+ ps=0.18u
X5 vss xstage1_n90 y1_90 vss sg13_lv_nmos ad=0.4142p pd=2.56u as=0.7412p ps=5.04u w=2.18u l=0.5u pre_layout=0
X6 vdd xstage1_n90 y1_90 vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X7 y1_90 xstage1_n90 vdd vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X8 xstage1_n90 a180 cap_cmim l=19.51u w=19.51u
X9 y1_90 net_1_90 vss rppd l=39.04u w=1u b=3
+ ps=0.18u
X10 y1_180 xstage1_n180 vss vss sg13_lv_nmos ad=0.4142p pd=2.56u as=0.7412p ps=5.04u w=2.18u l=0.5u pre_layout=0
X11 vdd xstage1_n180 y1_180 vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X12 y1_180 xstage1_n180 vdd vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X13 xstage1_n180 a270 cap_cmim l=19.51u w=19.51u
X14 y1_180 net_1_180 vss rppd l=39.04u w=1u b=3
+ ps=0.18u
X15 vss xstage1_n270 y1_270 vss sg13_lv_nmos ad=0.4142p pd=2.56u as=0.7412p ps=5.04u w=2.18u l=0.5u pre_layout=0
X16 vdd xstage1_n270 y1_270 vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X17 y1_270 xstage1_n270 vdd vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X18 xstage1_n270 a0 cap_cmim l=19.51u w=19.51u
X19 y1_270 net_1_270 vss rppd l=39.04u w=1u b=3
+ ps=0.18u
X20 vss xstage2_n0 y2_0 vss sg13_lv_nmos ad=0.4142p pd=2.56u as=0.7412p ps=5.04u w=2.18u l=0.5u pre_layout=0
X21 vdd xstage2_n0 y2_0 vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X22 y2_0 xstage2_n0 vdd vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X23 xstage2_n0 y1_90 cap_cmim l=19.51u w=19.51u
X24 y2_0 net_2_0 vss rppd l=39.04u w=1u b=3
+ ps=0.18u
X25 y2_90 xstage2_n90 vss vss sg13_lv_nmos ad=0.4142p pd=2.56u as=0.7412p ps=5.04u w=2.18u l=0.5u pre_layout=0
X26 vdd xstage2_n90 y2_90 vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X27 y2_90 xstage2_n90 vdd vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X28 xstage2_n90 y1_180 cap_cmim l=19.51u w=19.51u
X29 y2_90 net_2_90 vss rppd l=39.04u w=1u b=3
+ ps=0.18u
X30 y2_180 xstage2_n180 vss vss sg13_lv_nmos ad=0.4142p pd=2.56u as=0.7412p ps=5.04u w=2.18u l=0.5u pre_layout=0
X31 vdd xstage2_n180 y2_180 vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X32 y2_180 xstage2_n180 vdd vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X33 xstage2_n180 y1_270 cap_cmim l=19.51u w=19.51u
X34 y2_180 net_2_180 vss rppd l=39.04u w=1u b=3
+ ps=0.18u
X35 vss xstage2_n270 y2_270 vss sg13_lv_nmos ad=0.4142p pd=2.56u as=0.7412p ps=5.04u w=2.18u l=0.5u pre_layout=0
X36 vdd xstage2_n270 y2_270 vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X37 y2_270 xstage2_n270 vdd vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X38 xstage2_n270 y1_0 cap_cmim l=19.51u w=19.51u
X39 y2_270 net_2_270 vss rppd l=39.04u w=1u b=3
+ ps=0.18u
X40 y3_0 xstage3_n0 vss vss sg13_lv_nmos ad=0.4142p pd=2.56u as=0.7412p ps=5.04u w=2.18u l=0.5u pre_layout=0
X41 vdd xstage3_n0 y3_0 vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X42 y3_0 xstage3_n0 vdd vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X43 xstage3_n0 y2_90 cap_cmim l=19.51u w=19.51u
X44 y3_0 net_3_0 vss rppd l=39.04u w=1u b=3
+ ps=0.18u
X45 y3_90 xstage3_n90 vss vss sg13_lv_nmos ad=0.4142p pd=2.56u as=0.7412p ps=5.04u w=2.18u l=0.5u pre_layout=0
X46 vdd xstage3_n90 y3_90 vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X47 y3_90 xstage3_n90 vdd vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X48 xstage3_n90 y2_180 cap_cmim l=19.51u w=19.51u
X49 y3_90 net_3_90 vss rppd l=39.04u w=1u b=3
+ ps=0.18u
X50 vss xstage3_n180 y3_180 vss sg13_lv_nmos ad=0.4142p pd=2.56u as=0.7412p ps=5.04u w=2.18u l=0.5u pre_layout=0
X51 vdd xstage3_n180 y3_180 vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X52 y3_180 xstage3_n180 vdd vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X53 xstage3_n180 y2_270 cap_cmim l=19.51u w=19.51u
X54 y3_180 net_3_180 vss rppd l=39.04u w=1u b=3
+ ps=0.18u
X55 y3_270 xstage3_n270 vss vss sg13_lv_nmos ad=0.4142p pd=2.56u as=0.7412p ps=5.04u w=2.18u l=0.5u pre_layout=0
X56 vdd xstage3_n270 y3_270 vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X57 y3_270 xstage3_n270 vdd vdd sg13_lv_pmos ad=2.2202p pd=13.74u as=1.2407p ps=6.91u w=6.53u l=0.5u pre_layout=0
X58 xstage3_n270 y2_0 cap_cmim l=19.51u w=19.51u
X59 y3_270 net_3_270 vss rppd l=39.04u w=1u b=3
+ ps=0.18u
X60 vss vss vss vss sg13_lv_nmos ad=0.4142p pd=2.56u as=0.7412p ps=5.04u w=2.18u l=0.5u pre_layout=0
C0 xstage1_n0 vss 1.2f
C1 y3_0 vss 3.4f
.ends

.subckt hinv in out vdd vss
xmn out in vss vss sg13_lv_nmos w=2.18u l=0.5u ng=1 ad=0.4142p as=0.7412p pd=2.56u ps=5.04u
xmp out in vdd vdd sg13_lv_pmos w=13.06u l=0.5u ng=2 ad=2.4814p as=4.4404p pd=15.14u ps=26.52u
.ends hinv

.subckt replica vcm vdd vss
xinv vcm vcm vdd vss hinv
xcdec1 vcm vss cap_cmim w=57u l=57u
.ends replica
