* ---------------------------------------------------------------------------
* stage2.spice  polyphase stage, middle pair
* ---------------------------------------------------------------------------
* Values are those of design/elements.csv, which places the zeros for the
* most image rejection over 0.3 to 13 MHz at RC factors from 0.804 to 1.224
* and refines the pole over the four corners. Each time constant is split
* equally between R and C. C1 of phase k hangs on drive point k+90, which
* puts the zero at negative frequency. Top plates (first terminal) sit on
* the gate node, bottom plates face the driven nodes.
*
* The pieces follow layout/core.py. Each rppd is two PCell halves in series
* (x..a, x..b), 1 um wide for matching, with an odd bend count so that both
* heads of a half sit at one end, the fewest bends that keep segments within
* 40 um, and each half's heads and contacts counted; the halves of the four
* phases interleave A B C D D C B A in a row. Each cap_cmim is two equal
* square units in parallel, in a 2 x 4 block of rows A B C D and D C B A.
* The wires are the extraction's, so no estimated wire loads stand here.

.subckt stage2 a0 a90 a180 a270 y0 y90 y180 y270 vdd vss

* phase 0
* R1 29.98 kohm, C1 2.708 pF: zero at -1.960 MHz.
* R1 drawn as two halves of b=1 in series, segments 28.40 um; C1 as two units of 29.99 um, 1.3539 pF each.
xr1_0a a0 r1m0 vss rppd w=1u l=28.40u b=1
xr1_0b r1m0 n0 vss rppd w=1u l=28.40u b=1
xc1_0a n0 a90 cap_cmim w=29.99u l=29.99u
xc1_0b n0 a90 cap_cmim w=29.99u l=29.99u
* R2 29.78 kohm, C2 2.691 pF: pole at 1.986 MHz, gain 0.994
* R2 drawn as two halves of b=1 in series, segments 28.21 and 28.22 um; C2 as two units of 29.90 um, 1.3458 pF each.
xr2_0a y0 r2m0 vss rppd w=1u l=28.21u b=1
xr2_0b r2m0 n0 vss rppd w=1u l=28.22u b=1
xc2_0a n0 y0 cap_cmim w=29.90u l=29.90u
xc2_0b n0 y0 cap_cmim w=29.90u l=29.90u
xinv_0 n0 y0 vdd vss hinv

* phase 90
* as phase 0
xr1_90a a90 r1m90 vss rppd w=1u l=28.40u b=1
xr1_90b r1m90 n90 vss rppd w=1u l=28.40u b=1
xc1_90a n90 a180 cap_cmim w=29.99u l=29.99u
xc1_90b n90 a180 cap_cmim w=29.99u l=29.99u
xr2_90a y90 r2m90 vss rppd w=1u l=28.21u b=1
xr2_90b r2m90 n90 vss rppd w=1u l=28.22u b=1
xc2_90a n90 y90 cap_cmim w=29.90u l=29.90u
xc2_90b n90 y90 cap_cmim w=29.90u l=29.90u
xinv_90 n90 y90 vdd vss hinv

* phase 180
* as phase 0
xr1_180a a180 r1m180 vss rppd w=1u l=28.40u b=1
xr1_180b r1m180 n180 vss rppd w=1u l=28.40u b=1
xc1_180a n180 a270 cap_cmim w=29.99u l=29.99u
xc1_180b n180 a270 cap_cmim w=29.99u l=29.99u
xr2_180a y180 r2m180 vss rppd w=1u l=28.21u b=1
xr2_180b r2m180 n180 vss rppd w=1u l=28.22u b=1
xc2_180a n180 y180 cap_cmim w=29.90u l=29.90u
xc2_180b n180 y180 cap_cmim w=29.90u l=29.90u
xinv_180 n180 y180 vdd vss hinv

* phase 270
* as phase 0
xr1_270a a270 r1m270 vss rppd w=1u l=28.40u b=1
xr1_270b r1m270 n270 vss rppd w=1u l=28.40u b=1
xc1_270a n270 a0 cap_cmim w=29.99u l=29.99u
xc1_270b n270 a0 cap_cmim w=29.99u l=29.99u
xr2_270a y270 r2m270 vss rppd w=1u l=28.21u b=1
xr2_270b r2m270 n270 vss rppd w=1u l=28.22u b=1
xc2_270a n270 y270 cap_cmim w=29.90u l=29.90u
xc2_270b n270 y270 cap_cmim w=29.90u l=29.90u
xinv_270 n270 y270 vdd vss hinv
.ends stage2
