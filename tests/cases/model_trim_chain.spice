* ---------------------------------------------------------------------------
* model_trim_chain.spice  one trimmed R1 in the extracted style
* ---------------------------------------------------------------------------
* R1 of stage 2, phase 0, as Magic writes the drawn core: renumbered
* devices, one gate finger a line with drain and source alternating, nets
* inside the chain unlabelled, and one wiring capacitor. The pieces are
* those of spice/stage2.spice: fixed halves, bit 0 as doubles in parallel,
* bits 1 to 3 as halves in series. tests/test_model_bench.py puts these
* cards in place of the schematic's.

X901 y1_0 a_1210_n4410# vss rppd l=21.73u w=1u b=1
+ ps=0.18u
X902 a_1210_n4410# a_1730_n4410# vss rppd l=21.72u w=1u b=1
+ ps=0.18u
X903 a_1730_n4410# a_1902_n4410# vss rppd l=2.81u w=1u b=1
X904 a_1902_n4410# a_2011_n4410# vss rppd l=1.02u w=1u b=1
X905 a_1730_n4410# a_1902_n4410# vss rppd l=2.81u w=1u b=1
X906 a_2011_n4410# a_2120_n4410# vss rppd l=1.02u w=1u b=1
X907 a_2120_n4410# a_2284_n4410# vss rppd l=2.81u w=1u b=1
X908 a_2284_n4410# a_2448_n4410# vss rppd l=2.81u w=1u b=1
X909 a_2448_n4410# a_2730_n4410# vss rppd l=6.39u w=1u b=1
X910 a_2730_n4410# xstage2_n0 vss rppd l=6.39u w=1u b=1
X911 a_1902_n4410# xstage2_trimb0 a_1730_n4410# vss sg13_lv_nmos ad=2.6809p pd=28.6u as=3.7392p ps=43.4u w=14.11u l=0.5u
X912 a_1730_n4410# xstage2_trimb0 a_1902_n4410# vss sg13_lv_nmos ad=2.6809p pd=28.6u as=3.7392p ps=43.4u w=14.11u l=0.5u
X913 a_1902_n4410# xstage2_trimb0 a_1730_n4410# vss sg13_lv_nmos ad=2.6809p pd=28.6u as=3.7392p ps=43.4u w=14.11u l=0.5u
X914 a_1730_n4410# xstage2_trimb0 a_1902_n4410# vss sg13_lv_nmos ad=2.6809p pd=28.6u as=3.7392p ps=43.4u w=14.11u l=0.5u
X915 a_1902_n4410# trim0 a_1730_n4410# vdd sg13_lv_pmos ad=1.3414p pd=14.8u as=1.8709p ps=22.2u w=7.06u l=0.5u
X916 a_1730_n4410# trim0 a_1902_n4410# vdd sg13_lv_pmos ad=1.3414p pd=14.8u as=1.8709p ps=22.2u w=7.06u l=0.5u
X917 a_1902_n4410# trim0 a_1730_n4410# vdd sg13_lv_pmos ad=1.3414p pd=14.8u as=1.8709p ps=22.2u w=7.06u l=0.5u
X918 a_1730_n4410# trim0 a_1902_n4410# vdd sg13_lv_pmos ad=1.3414p pd=14.8u as=1.8709p ps=22.2u w=7.06u l=0.5u
X919 a_2120_n4410# xstage2_trimb1 a_1902_n4410# vss sg13_lv_nmos ad=2.6809p pd=28.6u as=4.7974p ps=28.9u w=14.11u l=0.5u
X920 a_1902_n4410# xstage2_trimb1 a_2120_n4410# vss sg13_lv_nmos ad=2.6809p pd=28.6u as=4.7974p ps=28.9u w=14.11u l=0.5u
X921 a_2120_n4410# trim1 a_1902_n4410# vdd sg13_lv_pmos ad=1.3414p pd=14.8u as=2.4004p ps=14.8u w=7.06u l=0.5u
X922 a_1902_n4410# trim1 a_2120_n4410# vdd sg13_lv_pmos ad=1.3414p pd=14.8u as=2.4004p ps=14.8u w=7.06u l=0.5u
X923 a_2448_n4410# xstage2_trimb2 a_2120_n4410# vss sg13_lv_nmos ad=4.7974p pd=28.9u as=4.7974p ps=28.9u w=14.11u l=0.5u
X924 a_2448_n4410# trim2 a_2120_n4410# vdd sg13_lv_pmos ad=2.4004p pd=14.8u as=2.4004p ps=14.8u w=7.06u l=0.5u
X925 xstage2_n0 xstage2_trimb3 a_2448_n4410# vss sg13_lv_nmos ad=2.4004p pd=14.8u as=2.4004p ps=14.8u w=7.06u l=0.5u
X926 xstage2_n0 trim3 a_2448_n4410# vdd sg13_lv_pmos ad=1.2002p pd=7.74u as=1.2002p ps=7.74u w=3.53u l=0.5u
C927 a_1730_n4410# vss 3.2f
