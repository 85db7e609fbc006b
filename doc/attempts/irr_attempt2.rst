======================================================
Image rejection, attempt 2: zeros over the RC envelope
======================================================

1. Design
=========

The stages keep the form H(s) = -(R2/R1)(1 - jsR1C1)/(1 + sR2C2), the
stage order (high, middle, low) and the equal split of each time constant
between R and C. Only the placement of the zeros differs from attempt 1.
The zeros are searched on the nodal model with the drawn elements, the
1 kohm source, the phase_switch and tap_mux gates, each corner's hinv
(gm, ro and capacitances), the wire loads and the 1 pF loads, to maximise
the least image rejection over 0.3 to 13 MHz at the worst condition of the
RC range 0.804 to 1.224. The poles are then refined for ripple over the
four corners by the refinement of attempt 1. ``python3 design/envelope.py``
prints the design and the figures of section 2.

The zeros and poles of both attempts are listed below, attempt 2 as drawn
in spice/stage1.spice to spice/stage3.spice.

======= ============ ============ ============ ============ ======= =======
Stage   Zero, 1      Zero, 2      Pole, 1      Pole, 2      Gain 1  Gain 2
======= ============ ============ ============ ============ ======= =======
1       -10.918 MHz  -10.880 MHz  24.21 MHz    23.59 MHz    0.672   0.679
2       -1.9596 MHz  -1.9605 MHz  1.970 MHz    1.986 MHz    0.997   0.994
3       -0.3517 MHz  -0.3531 MHz  0.2598 MHz   0.2577 MHz   1.164   1.171
======= ============ ============ ============ ============ ======= =======

The capacitance (84.7 pF of cap_cmim) and resistance (938 kohm of rppd)
are within 0.2 % of attempt 1.

2. Analysis
===========

At RC factor r every zero moves to fz/r, so the least rejection over 0.3
to 13 MHz at the worst factor from 0.804 to 1.224 is the least rejection
of the typical zeros over 0.2412 to 15.912 MHz (ratio 66.0). Three zeros
hold at most 17.043 dB over that band. Attempt 1 placed its zeros by
minimax over 0.24 to 16.0 MHz (ratio 66.7, 17.000 dB), wider than the
envelope needs, and its two inner dips sit at 17.00 dB at every RC factor.

The devices cannot add to this. Each drive point feeds R1 of its own
phase and C1 of the neighbouring phase, and the current that it loses to
the gate voltages of both is proportional to (1 - (w R1 C1)^2)/R1, with w
the angular frequency, the same for either sequence. The loading of every
stage and of the source is therefore sequence-independent, and the
rejection on the nodal model is the product of the zero factors to 0.001
dB at every corner, whatever gm, ro and the loads are. What the nodal search adds to the ideal minimax over
the envelope band is the grid of the drawing and the spread of the RC
factor between elements, from head resistance and capacitor edge. At wcs
passives and 85 C the three zeros move by factors of 1.2224, 1.2231 and
1.2235, and this crossing is the worst condition of both attempts.

The search ran over seven conditions: the four corners, the crossing of
wcs passives with ss devices at 85 C and 1.08 V (hinv and gate figures
from the inverter and gates benches run there), and typical passives
scaled to RC 0.804 and 1.224. The figures below come from the nodal model
(``python3 design/envelope.py``), judged over those conditions and 22 RC
factors from 0.804 to 1.224 with typical devices. Attempt 1 is shown
beside attempt 2.

======================= ====== =============== =============== ============= =============
Condition               RC     Least IRR, 1    Least IRR, 2    Ripple, 1     Ripple, 2
======================= ====== =============== =============== ============= =============
tt_27C_1v20             1.000  17.001 dB       17.041 dB       0.50 dB       0.50 dB
ss_m20C_1v08            1.201  16.999 dB       17.039 dB       0.45 dB       0.49 dB
ss_m20C_1v08_lowrc      0.805  17.005 dB       17.045 dB       0.50 dB       0.50 dB
ff_85C_1v32             0.820  17.003 dB       17.043 dB       0.49 dB       0.47 dB
ss_m20C_1v08 at 85 C    1.223  16.996 dB       17.036 dB       0.58 dB       0.62 dB
typical scaled to 0.804 0.804  17.001 dB       17.037 dB       0.33 dB       0.31 dB
typical scaled to 1.224 1.224  17.001 dB       17.041 dB       0.69 dB       0.68 dB
======================= ====== =============== =============== ============= =============

Over all 27 conditions the worst least rejection is 16.996 dB for attempt
1 and 17.036 dB for attempt 2, both at the crossing near 3.97 MHz. The
rejection at 2 MHz moves by less than 0.15 dB (46.26 against 46.12 dB at
typical, 25.64 against 25.61 dB at the crossing). The predicted ripple
stays under 0.7 dB everywhere.

3. Measured
===========

Both attempts were simulated on the schematic with the same tools and
commands, attempt 1 from its netlists as committed before this attempt.
The ac bench ran as ``signoff sim signoff/hinvpolyphase.toml ac --corner
NAME`` at each corner, and at the top of the RC range as ``signoff sim
signoff/hinvpolyphase.toml ac --corner ss_m20C_1v08 --at temp=85``, whose
deck runs ss devices at 1.08 V and 85 C with wcs rppd and cap_cmim. The
least rejection, the rejection at 2 MHz and the ripple of those runs are
listed below.

===================== ============ ============ ============ ============ ========== ==========
Run                   Least, 1     Least, 2     2 MHz, 1     2 MHz, 2     Ripple, 1  Ripple, 2
===================== ============ ============ ============ ============ ========== ==========
tt_27C_1v20           17.001 dB    17.041 dB    46.13 dB     46.26 dB     0.57 dB    0.57 dB
ss_m20C_1v08          17.000 dB    17.039 dB    26.33 dB     26.37 dB     0.29 dB    0.33 dB
ss_m20C_1v08_lowrc    17.009 dB    17.048 dB    26.61 dB     26.62 dB     0.27 dB    0.27 dB
ff_85C_1v32           17.004 dB    17.044 dB    27.43 dB     27.44 dB     0.50 dB    0.48 dB
ss_m20C_1v08, 85 C    16.996 dB    17.036 dB    25.61 dB     25.64 dB     0.40 dB    0.44 dB
===================== ============ ============ ============ ============ ========== ==========

The mc bench ran 40 mismatch samples at ss_m20C_1v08 on the schematic
core (``signoff sim signoff/hinvpolyphase.toml mc --corner
ss_m20C_1v08``). The least rejection over the band spread from 16.975 to
17.019 dB for attempt 1 and from 17.015 to 17.058 dB for attempt 2. No
sample of either reached 30 dB (irr_pass 0 of 40).

The other rows were run on the schematic at their worst corner with
``signoff sim signoff/hinvpolyphase.toml BENCH --corner NAME``, with the
results listed below. None moves by more than 0.4 dB, 0.4 deg or 0.3
nV/rtHz.

====================== ==================== ============== ==============
Row (bench)            Corner               Attempt 1      Attempt 2
====================== ==================== ============== ==============
thd (thd)              ss_m20C_1v08         -49.98 dBc     -49.97 dBc
thd (thd)              ss_m20C_1v08_lowrc   -50.54 dBc     -50.52 dBc
phase_margin (loops)   ff_85C_1v32          91.7 deg       92.1 deg
pad_irr_error (pads)   ss_m20C_1v08         0.00 dB        0.00 dB
supply_current (idle)  tt_27C_1v20          4.86 mA        4.86 mA
function_tt (top)      tt_27C_1v20          46.03 dB       46.16 dB
function (top)         ss_m20C_1v08         26.32 dB       26.35 dB
startup (startup)      ff_85C_1v32          0.99 us        0.99 us
noise (noise)          ff_85C_1v32          32.5 nV/rtHz   32.2 nV/rtHz
====================== ==================== ============== ==============

The planted faults, the remaining corners of these rows and the whole
``signoff run`` were not run for this record.

4. Result
=========

Attempt 2 is better on the worst-case least rejection over RC 0.804 to
1.224. On the schematic it holds 17.036 dB at the top of the range against
16.996 dB for attempt 1, and it is higher by 0.04 dB at every corner and
in the spread of the mismatch samples. The nodal model predicts the same
figures within 0.003 dB. The gain comes within 0.007 dB of the minimax
of the narrower envelope band, and no more is possible, because the
devices leave the three-zero limit untouched.

The rows irr (35 dB), irr_mismatch (37 of 40 at 30 dB) and the stretch
row irr_typical (40 dB) are still missed by 18 dB and more. Ripple and
every other row keep their figures. Attempt 2 replaces attempt 1 as the
product and is the design from which the core is drawn. One more attempt
is to be recorded before the rows can be declared out of reach.
