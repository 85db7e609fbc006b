* ---------------------------------------------------------------------------
* stage2.spice  polyphase stage, middle pair
* ---------------------------------------------------------------------------
* Values are those of design/elements.csv, which places the zeros for the
* most image rejection over 0.3 to 13 MHz at RC factors from 0.804 to 1.224
* and refines the pole over the four corners. Each time constant is split
* equally between R and C. C1 of phase k hangs on drive point k+90, which
* puts the zero at negative frequency. Bottom plates face the driven nodes.

.subckt stage2 a0 a90 a180 a270 y0 y90 y180 y270 vdd vss

* phase 0
* R1 29.98 kohm, C1 2.708 pF: zero at -1.960 MHz. rppd 1 um wide
* for matching, segments under 40 um, head and contacts counted.
xr1_0 a0 n0 vss rppd w=1u l=37.96u b=2
xc1_0 n0 a90 cap_cmim w=42.44u l=42.44u
* R2 29.78 kohm, C2 2.691 pF: pole at 1.986 MHz, gain 0.994
xr2_0 y0 n0 vss rppd w=1u l=37.71u b=2
xc2_0 n0 y0 cap_cmim w=42.30u l=42.30u
xinv_0 n0 y0 vdd vss hinv
* wire loads: gate net 15 fF, output net to the next stage 40 fF
xwn_0 n0 vss cparasitic c=15f
xwy_0 y0 vss cparasitic c=40f

* phase 90, as phase 0
xr1_90 a90 n90 vss rppd w=1u l=37.96u b=2
xc1_90 n90 a180 cap_cmim w=42.44u l=42.44u
xr2_90 y90 n90 vss rppd w=1u l=37.71u b=2
xc2_90 n90 y90 cap_cmim w=42.30u l=42.30u
xinv_90 n90 y90 vdd vss hinv
xwn_90 n90 vss cparasitic c=15f
xwy_90 y90 vss cparasitic c=40f

* phase 180, as phase 0
xr1_180 a180 n180 vss rppd w=1u l=37.96u b=2
xc1_180 n180 a270 cap_cmim w=42.44u l=42.44u
xr2_180 y180 n180 vss rppd w=1u l=37.71u b=2
xc2_180 n180 y180 cap_cmim w=42.30u l=42.30u
xinv_180 n180 y180 vdd vss hinv
xwn_180 n180 vss cparasitic c=15f
xwy_180 y180 vss cparasitic c=40f

* phase 270, as phase 0
xr1_270 a270 n270 vss rppd w=1u l=37.96u b=2
xc1_270 n270 a0 cap_cmim w=42.44u l=42.44u
xr2_270 y270 n270 vss rppd w=1u l=37.71u b=2
xc2_270 n270 y270 cap_cmim w=42.30u l=42.30u
xinv_270 n270 y270 vdd vss hinv
xwn_270 n270 vss cparasitic c=15f
xwy_270 y270 vss cparasitic c=40f
.ends stage2
