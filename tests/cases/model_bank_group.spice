* ---------------------------------------------------------------------------
* model_bank_group.spice  one bank group in the extracted style
* ---------------------------------------------------------------------------
* C1 group 1 of stage 2, phase 0, as Magic writes the drawn core:
* renumbered devices, one gate finger a line with drain and source
* alternating, and two wiring capacitors on the plate, one across the units
* and one to ground. The devices are those of spice/stage2.spice.
* tests/test_model_bench.py puts these cards in place of the schematic's.

X951 xstage2_c1t1_0 y1_90 cap_cmim w=19.88u l=19.88u
X952 y1_90 xstage2_c1t1_0 cap_cmim w=19.88u l=19.88u
X953 xstage2_n0 xstage2_c1g1 xstage2_c1t1_0 vss sg13_lv_nmos ad=2.2971p pd=12.47u as=4.1106p ps=24.86u w=12.09u l=0.5u
X954 xstage2_c1t1_0 xstage2_c1g1 xstage2_n0 vss sg13_lv_nmos ad=2.2971p pd=12.47u as=4.1106p ps=24.86u w=12.09u l=0.5u
X955 xstage2_n0 xstage2_c1g1b xstage2_c1t1_0 vdd sg13_lv_pmos ad=1.1476p pd=6.42u as=2.0536p ps=12.76u w=6.04u l=0.5u
X956 xstage2_c1t1_0 xstage2_c1g1b xstage2_n0 vdd sg13_lv_pmos ad=1.1476p pd=6.42u as=2.0536p ps=12.76u w=6.04u l=0.5u
X957 xstage2_c1t1_0 xstage2_c1s1 y1_90 vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u
X958 xstage2_c1t1_0 xstage2_c1s1b y1_90 vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u
C959 xstage2_c1t1_0 y1_90 3.2f
C960 xstage2_c1t1_0 vss 1.6f
