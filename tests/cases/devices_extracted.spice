* devices_extracted.spice  flat core as the extraction writes it
.subckt core a0 y0 vdd vss
X0 vss vss vss vss sg13_lv_nmos ad=0.7412p pd=5.04u as=0.8p ps=2.8u w=2.18u l=0.5u pre_layout=0
X1 net_1 n0 vss rppd l=17.89u w=1u b=1 ps=0.18u
X2 n0 y0 cap_cmim l=48.22u w=48.22u
X3 y0 n0 vdd vdd sg13_lv_pmos ad=1.3p pd=7.4u as=2.4p ps=14.8u w=7.08u l=0.5u pre_layout=0
X4 y0 n0 vss vss sg13_lv_nmos ad=1.3p pd=7.4u as=2.4p ps=14.8u w=7.08u l=0.5u pre_layout=0
Cw0 a0 n0 9.5839e-16
Rfloat0 net_1 0 1e15
.ends core
