=====================================
hinvpolyphase design notes
=====================================

1. Inverter characterisation
============================

hinv was characterised at its self-biased point before the element values
were fixed. The figures below come from the inverter bench on the
schematic (``signoff sim signoff/hinvpolyphase.toml inverter --corner
NAME``) with nmos 17.4/0.5 um and pmos 52.2/0.5 um, six fingers each. gm
and the capacitances are taken at 1 MHz with the output held at the trip
point (Cin is Cgs plus Cgd).

==================== ======= ======== ======= ====== ===== ====== =======
Corner               Trip    I        gm      ro     gm ro Cin    Cout
==================== ======= ======== ======= ====== ===== ====== =======
tt_27C_1v20          0.537 V 0.374 mA 5.05 mS 6.63 k 33.5  309 fF 40.9 fF
ss_m20C_1v08         0.489 V 0.132 mA 3.07 mS 12.0 k 36.8  285 fF 40.5 fF
ss_m20C_1v08_lowrc   0.489 V 0.132 mA 3.07 mS 12.0 k 36.8  285 fF 40.5 fF
ff_85C_1v32          0.597 V 0.698 mA 6.26 mS 4.54 k 28.4  326 fF 42.0 fF
==================== ======= ======== ======= ====== ===== ====== =======

At L = 0.5 um the slow corner keeps 35 % of the typical current and 61 %
of its gm, far more than the eighth and the quarter expected for minimum
length. gm ro is lowest at ff_85C_1v32.

For the drawing, each device was split into eight fingers (2.18 um and
6.53 um), so that the four phases interleave in common centroid. The
inverter bench at tt_27C_1v20 then gave 0.370 mA, 5.03 mS and a trip point
of 0.540 V, within 1.3 % of the six-finger figures above, which the element
design keeps. Twelve signal inverters and the replica take 4.81 mA at
typical (idle bench, extracted core), inside the 5.0 mA budget.

2. Transmission gates
=====================

The gates of phase_switch and tap_mux were sized at ss_m20C_1v08, where
both devices see body effect at mid-rail. The gates bench sweeps the
common level over vcm plus or minus 250 mV with 1 mV across each gate.

================== ============ ============ ==========
Corner             Least        Greatest     Change
================== ============ ============ ==========
ss_m20C_1v08       50.1 ohm     187.8 ohm    137.7 ohm
ff_85C_1v32        53.6 ohm     58.7 ohm     5.1 ohm
================== ============ ============ ==========

The sweep is ``signoff sim signoff/hinvpolyphase.toml gates --corner
NAME`` on the schematic. The greatest resistance lies about 100 mV above
vcm, where the nmos is nearly off and the pmos is not yet strong. The
crossed paths of phase_switch (swap high) were swept in the same runs and
match the straight ones: a change of 137.9 ohm at ss_m20C_1v08, 32.6 ohm at
tt_27C_1v20 and 5.15 ohm at ff_85C_1v32.

3. Design failures
==================

Each failure met while designing is listed with its cause and fix.

Supply current over budget
  The first hinv (18/54 um) drew 0.387 mA at typical (inverter bench), and
  the whole filter 5.03 mA (operating point of the ac bench at
  tt_27C_1v20, schematic) against 5.0 mA. Both widths were cut by 3.3 %.

Gate resistance with wide fingers
  In a plain ngspice sizing sweep at ss_m20C_1v08, a gate with a 128 um
  pmos in two fingers showed 2.1 kohm at vcm + 250 mV, worse than one
  with 32 um. With 4 um fingers the same gate showed 160 ohm. Gate
  devices now use 4 um fingers.

Gate resistance change at the slow corner
  40/120 um gates changed by 206 ohm and 48/144 um gates by 172 ohm over
  vcm plus or minus 250 mV at ss_m20C_1v08 (gates bench), against 150
  ohm. The three-point sizing sweep had missed the worst point between
  vcm and vcm + 250 mV. The gates are now 48/192 um, found with the full
  sweep.

Loop break with .probe
  ngspice 45 places .probe sources on top-level instances only, and warns
  that it cannot find the instance line for a device inside a
  subcircuit. The loops bench therefore opens the loops in a copy of the
  cells netlist that it writes into its run folder, with a zero-volt
  source and a zero-ampere source at each hinv gate. The product
  netlists are unchanged.

Current-injection sign in the loops bench
  The first loops bench took the current return ratio with the wrong
  sign, which raised the phase margin of stage 1 from 99.7 to 131.4
  degrees. Two small decks with a known answer (a passive divider with no
  loop, and one transconductor into a resistor) showed it, and the sign
  was corrected. tests/test_loops.py keeps the transconductor loop, whose
  gain of 9.09 reads 11.36 with the old sign.

Gate-side Cgd taken from the drain current
  The first inverter bench reported the drain current with the gate
  driven as Cgd. That figure is the transcapacitance Cdg (118 fF at
  typical), four times the 30 fF that the gate sees. Used as a reciprocal
  Cgd in the nodal model, it put the model 0.7 dB under the transistors at
  13 MHz. The bench now reports both, and the model takes the measured
  two-port.

Ripple at the slow corner with first-cut poles
  The first-cut values gave 2.06 dB of ripple at ss_m20C_1v08 (ac,
  schematic), because the RC factor of 1.2 pulls the high pole to 12.4
  MHz, inside the band. The design program refined the three poles over
  the four corners at once and moved the high pole to 24.2 MHz. The ac
  bench now gives 0.27 to 0.57 dB.

THD window before the outputs settled
  The thd window of 4 to 6 us caught out0 still drifting, by 0.28 mV over
  the window at ss_m20C_1v08 (schematic, read from a 30 us run). The run
  now lasts 12 us and the window is 10 to 12 us, where the drift printed
  by the bench (drift_mv) is 0.0001 mV. The worst THD moved from -50.0 to
  -50.3 dBc on the schematic.

Element check against the new zeros
  The check of the element design held the zeros to minimax over 0.24 to
  16 MHz within 0.05 dB, so it rejected the zeros of attempt 2, which are
  placed over 0.2412 to 15.912 MHz and give 16.907 dB over the wider band.
  The check now takes the band that the zeros are held to.

Wiring capacitance of the drawn core
  The extraction put 116 to 216 fF on each gate node and 180 to 266 fF on
  each stage output (``signoff run signoff/core.toml``), against the 15 fF and 40 fF estimated for the
  schematic. Most of it is coupling between the Metal3 tracks of
  neighbouring phases and to the Metal4 trunks. A trial with 1.0 um track
  and 2.0 um trunk pitches took only 13 % off and grew the core from 0.171
  to 0.192 mm2, so the tight pitches were kept. Ripple stays under 0.5 dB
  and function_tt falls from 46.3 to 45.6 dB (top, tt_27C_1v20).

Loops in the flat extracted core
  With the core drawn, bench/loops.py found 1 of the 13 inverter loops,
  because it looked for hinv instances and the extracted core is one flat
  subcircuit of single fingers. It now finds each loop by its inverter's
  input net (xstageK_nP in the extracted core, nP inside the stage in the
  schematic), moves the gate of every finger on that net to the break
  node, and fails unless each loop holds the 16 fingers of hinv.

Model solve too slow in Icarus
  The first model solved the whole four-phase network, 36 nodes, with a
  dense matrix in loops at every step. Icarus spends 0.3 to 0.5 us on a
  statement, so 40,000 steps took about 45 s. The four phases are equal,
  so the network now splits exactly into symmetric components, two real
  and one complex system of nine nets each, advanced by the trapezoidal
  rule. A 2 MHz run of 16 us takes 1.6 s. Every refactor checks that the
  four phases match and stops with an error when they do not.

Model file list read ahead of its package
  The model bench first compiled the corner's parameter package followed
  by ``-c model/sources.f``. iverilog reads a command file ahead of the
  files named on the line, so ppf_model met ppf_corner before it was
  declared and stopped with a syntax error. The bench now reads the list
  and passes every file in order.

Power ring beside a pin of ppf_ctrl
  With a core margin of 17.3 um, a via stack of the power ring came within
  a Metal3 spacing of the sclk pin at the die edge, and the detailed
  router needed 26 iterations and twice the run time. The margin is now 21
  um on every side.

Unknown check of a concatenation
  In Icarus 13, $isunknown of a concatenation returned 1 with every bit
  known, so the first reset test counted unknowns on a clean controller.
  The test now checks sdo, swap and sel one by one.

Pad wire counted twice in the model
  The first model bench divided the side capacitance of the tap_mux gate
  bench by its four gate sides, although the pad side also holds the 100
  fF pad wire of spice/tap_mux.spice, and the model added that wire again
  on every pad. Each stage output thus carried 25 fF too much and each pad
  75 fF. The bench now measures the pad wire at the corner, takes it out of
  the gate figure (398 fF a side at typical, against 423 fF) and hands it
  to the model as PAD_WIRE_FARAD.

Tap sweep without 2 MHz
  The first tap sweep of the model records used 16 equal ratios from 0.1
  to 100 MHz, which hold no point within 5 % of 2 MHz, and the record
  stopped after the sweep. Both sweeps now add 2 MHz itself, and the
  record takes only that point as the 2 MHz figure.

Trim search readings lost between analyses
  The first trim search kept its readings in vectors made after each AC
  point, which live in that point's plot, so the next point could not
  compare with them and every code read empty. The search now makes its
  vectors in the const plot before the first point (bench/trim_search.inc).

Loop and noise plots named by count
  loops.py named the plot of each voltage injection ac1, ac3 and so on,
  and the noise deck read its spectrum from noise1. The 32 AC points of the
  trim search come first, so both read a plot of the search. loops.py now
  keeps the plot name ($curplot) after each injection, and the noise deck
  takes the plot before the integrated noise.

Trim fault too small to miss 35 dB
  The trim fault first drew phase 90's top segment of every R1 and R2 at
  half its value. Mismatch in one phase is rejected again by the stages
  behind it, so the pads still read 44.2 dB at ss_m20C_1v08_lowrc (code
  15, ``signoff sim ... pads --schematic`` in a scratch copy), and 43.5 dB
  with R1 alone. Doubling phase 90's whole R1 trim chain reads 24.7 dB
  there, 30.5 dB at ff_85C_1v32 and 34.9 dB at tt_27C_1v20, so
  tests/faults/trim_segment_phase.patch is that slip.

Trim gates narrower than drawn in the bench
  bench/switch.sp measures 2.5 um fingers. A scratch run of the nmos at
  ss_m20C_1v08 at the gate node's level read 7.81 kohm um with 2.5 um
  fingers, 6.31 with 8 um and 5.64 with 14 um, the widths the trim gates
  are drawn with. The gates sized from the bench are therefore on the
  safe side of the 0.15 share of their segment, and the code table
  overstates a shorted segment's remainder by under 0.3 % of R.

Bank switches at one margin in setting 0
  The first cut of the banks sized every group switch for a pole 10 times
  above the top of its highest band. Setting 0's ripple at ss_m20C_1v08
  rose from 0.74 to 1.64 dB in the nodal model, above the 1.5 dB budget.
  A switch in series with C1 lifts the stage's gain at the top of the
  band, and setting 0 keeps today's poles, so nothing absorbs it. Larger
  switches alone bought little, because their capacitance on the gate
  node lowers the loop gain at the slow corner. The margins of the groups
  that are on in setting 0 are now searched per bank, with the gate-node
  budget held, so that the switches in C1 and C2 of a stage offset each
  other.

Switch margins without a ceiling
  The first margin search drove stage 1's switches to 630 times the band
  top (seven fingers of 15.7 um for a group of 0.28 pF) for 0.02 dB of
  ripple. The margins now lie between 5 and 100.

Nodal model on every BLAS thread
  On the shared machine, numpy's solver spread each of the banked
  network's many small solves over every core, and one judgement of a
  setting took up to 114 s instead of 0.3 s. design/bands.py and the
  design tests now ask for one thread.

A dead tap read as a rejection on another machine
  tests/test_measure.py holds a tap whose pads carry only their common
  mode, and expects no image rejection from it. On a machine with AVX-512
  the window fit put the 2 MHz phasor of a constant at about 1e-28 V
  instead of 0, so the rejection of tap 2 came out at -6.02 dB and the
  worst tap error at 46.02 dB, a figure made of rounding; the run still
  failed, on the tap's amplitude. bench/measure.py now gives no rejection
  where either reading lies under 1e-12 of the window's largest sample,
  and a second case holds that a tap at 1e-3 of its stage keeps its
  rejection.

4. Element design
=================

``python3 design/elements.py`` places the zeros by minimax over 0.24 to
16.0 MHz and refines the poles on the nodal model at the four corners,
with the inverter and gate figures of sections 1 and 2 (attempt 1 at the
image rejection rows). It then searches the zeros on the nodal model for
the highest least rejection over 0.3 to 13 MHz at the worst RC factor from
0.804 to 1.224 (design/envelope.py, attempt 2), refines the poles again,
and writes design/elements.csv from attempt 2. Attempt 2 holds 17.04 dB
against 17.00 dB and was adopted before the core was drawn, so the element
values are frozen at it. The nodal model predicts at most 0.62 dB of
ripple over the RC range. With a stage routed to the 10 pF pads the model
predicts up to 3.3 dB of ripple at the slow corners. That is a test-mode
state and is not refined for. All six stage orders refine to 0.42 to 0.50
dB of worst-corner ripple, so the high pair stays first for its low source
loading.

The product is now the trimmed wide design of design/wide.py (``make
design`` writes design/elements.csv, design/trim_elements.csv,
design/trim_codes.csv and the three stage netlists from design/wide.json;
``make design-search`` places the zeros and poles again). It keeps the
element spread and the equal split of attempt 2, and adds the resistor
trim of section 10. Attempts 1 and 2 are still printed by design/elements.py
and design/envelope.py, attempt 3 by design/trim.py.

The thd bench puts at most 140 mV peak on the stage 1 and stage 2 outputs
at ss_m20C_1v08 and 130 mV at ss_m20C_1v08_lowrc, with 150 mV peak on
every input pin, both on the extracted core (``signoff run``) and on the
schematic (``signoff sim signoff/hinvpolyphase.toml thd --corner NAME
--schematic``). The swing budget is 250 mV.

5. Controller
=============

ppf_ctrl takes 8-bit frames, MSB first, on sdi while csn is low, sampled
on rising sclk. A frame acts on its eighth bit, and csn high clears a
partial frame. The commands are listed below.

============ ======= ==============================================
Frames       Name    Action
============ ======= ==============================================
0x00 to 0x0F NOP     none
0x10 to 0x1F TRIM    trim = bits 3:0
0x20 to 0x27 BAND    band = bits 2:0, codes 5 to 7 ignored
0x28, 0x29   PAGE    readback page = bit 0
0x2A to 0x3F NOP     none
0x40 to 0x7F SET     swap = bit 0, tap = bits 2:1 (0 pads off)
0x80 to 0xBF STEP    tap 1, 2, 3, 1 and so on, from 0 to 1
0xC0 to 0xFF CLEAR   swap = 0, tap = 0, trim, band and page kept
============ ======= ==============================================

trim[3:0] drives the resistor trim switches and is held in flops, like
sel. rst_n sets it to 6, the code of nominal RC.

During each frame sdo shifts out the state held when the frame began, as
one of the bytes below, MSB first. It is launched on falling sclk and is
low while csn is high. PAGE selects the byte of the frames after it, and
rst_n selects page 0, so a tester that never sends PAGE reads the byte of
page 0 alone.

======= ======= =========
Bits    Page 0  Page 1
======= ======= =========
7       0       0
6:3     trim    0
2:1     tap     band[2:1]
0       swap    band[0]
======= ======= =========

BAND and PAGE take the free frames 0x20 to 0x29 of the NOP space, so the
frames of the earlier controller keep their meaning. A BAND frame stores
the setting and its capacitor group enables, band_en, in flops on the
eighth bit, and a reserved code leaves both alone. The decode is a case
over the five settings in the package ppf_band (rtl/ppf_band.sv), which
``make rtl`` writes with rtl/band_decode.py from the element design's
band table (design/band_table.csv). The package is committed, so that the
flow and the benches need no build, and a test holds it to the table.
band_en[0] is group 0 of stage 1's C1, and the groups of stage 1's C2,
stage 2's C1 and C2 and stage 3's C1 and C2 follow, each from group 0.
The controller only holds the enables; each group switch breaking before
its shorting switch makes is left to the analog's local drive. The band
table in the tree is provisional, written by hand with thermometer codes
ranked by the planned zeros of section 10 of the architecture, until
``make design`` generates it.

The testbench reads the band table with its own awk reader
(tb/band_table.awk), not through rtl/band_decode.py, so a slip in the
decode or its generator shows as failed checks. It sends BAND from every
setting to every setting under two states of swap, tap and trim, the
reserved codes, BAND and PAGE frames cut by csn, CLEAR with BAND set and
a reset with BAND and page 1 set, and checks band_en against the table at
every half clock. The run of ``signoff sim signoff/hinvpolyphase.toml
logic --corner tt_27C_1v20`` on the provisional table gave 0 failures in
3475 checks and 0 reset unknowns in 5200 checks. The planted fault
tests/faults/band_decode_swap.patch exchanges group 0 and group 3 of stage
2's C1 in the generator. After ``make rtl`` in a scratch copy it gave 1185
failures and 5200 reset unknowns, step_wrap.patch gave 246 failures and
trim_bit_order.patch 954.

rst_n is asynchronous and has no power-on source, so it must be held low
until the supply has settled. The frame registers are also cleared by csn
high.

In the transistor benches ppf_ctrl runs in Icarus through d_cosim
(spice/ppf_ctrl_cosim.spice). The input bridge has one threshold at vdd/2
and the output bridge swings 0 to vdd with 2 ns edges. The top bench
sends SET (swap 0, tap 1), STEP, STEP, SET (swap 1, tap 3), STEP, STEP,
CLEAR and NOP, and expects the readback 0x00, 0x02, 0x04, 0x06, 0x07,
0x03, 0x05 and 0x00. A measurement window follows each command but NOP,
so every tap is read with both phase orders, and the window after CLEAR
checks that the pads carry at most -20 dB of the output at 2 MHz (-152 dB
at tt_27C_1v20 on the extracted core). The ctrl_seq deck runs the
controller alone on the same frames and read back with no error at the
four corners (``signoff sim signoff/hinvpolyphase.toml ctrl_seq --corner
NAME``), on the frames before the TRIM write was added. The crossings of section 8 ran it on the frames before the
window after CLEAR was added, which differ only in the time of the NOP.
On the frames that begin with a TRIM write of 6, ctrl_seq read back with
no error at tt_27C_1v20, and a deck run by hand with a TRIM write of 9
showed trim0 and trim3 high and trim1 and trim2 low. In a scratch copy whose CLEAR left
tap 3 on, top printed ``irr_db = failed`` at tt_27C_1v20, from both the
readback and the pads-off window (-0.0005 dB).

The d_cosim wrapper passes band_en through its own output bridge, and the
top bench and ctrl_seq end each of the 24 lines on 100 fF, because the
analog blocks take no BAND yet. With band_en added, ctrl_seq read back
with no error at tt_27C_1v20, and a copy of its deck that printed the
lines showed setting 0's enables after reset, each on its own line. top
at tt_27C_1v20 found code 7, read back with no error and gave 45.758 dB
at the pads. The routed controller (``signoff sim
signoff/hinvpolyphase.toml flow --corner tt_27C_1v20``) kept 28.625 ns of
setup slack, 0.190 ns of hold slack and no route violation, with band_en
constrained like sel and trim.

6. Drawn core
=============

The core is drawn by layout/core.py from the kit's PCells, with the four
phases of every element in common centroid (doc/core_layout.rst gives the
plan). ``signoff run signoff/core.toml`` passes DRC and LVS and gives an
area of 170,779 um2 and 3,899 fF of wiring capacitance. core_ripple on the
extracted netlist is 0.64 dB at tt_27C_1v20, 0.34 dB at ss_m20C_1v08, 0.33
dB at ss_m20C_1v08_lowrc and 0.59 dB at ff_85C_1v32.

The filter on the extracted core (``signoff run
signoff/hinvpolyphase.toml``) keeps every row that the schematic met. The
changes from the schematic (``signoff sim ... --schematic``) are listed
below, each at the corner where the row is worst.

=================== ==================== ============ ============
Row                 Corner               Schematic    Extracted
=================== ==================== ============ ============
irr                 ss_m20C_1v08         17.03 dB     17.03 dB
ripple              tt_27C_1v20          0.57 dB      0.47 dB
thd                 ss_m20C_1v08         -50.23 dBc   -50.15 dBc
phase_margin        ss_m20C_1v08_lowrc   92.2 deg     90.9 deg
function_tt         tt_27C_1v20          46.30 dB     45.58 dB
function            ss_m20C_1v08         26.37 dB     26.31 dB
noise (stretch)     ff_85C_1v32          32.17 nV     32.25 nV
=================== ==================== ============ ============

The rejection at 2 MHz at typical falls by 0.7 dB on the extracted core.
At typical 2 MHz lies near the null of the middle zero, where a small
shift of the zero moves the figure most, and the extraction adds 116 to
266 fF to every gate node and stage output, much of it between
neighbouring phases. Which part of that wiring moves the zero was not
separated.

7. Mismatch on the drawn core
=============================

The mc and pads_mc benches ran 40 fixed-seed mismatch samples at
ss_m20C_1v08 on the extracted core in ``signoff run
signoff/hinvpolyphase.toml``. The spread over the samples is listed
below.

=============================== ==================== ============
Figure                          Range                Sigma
=============================== ==================== ============
Least image rejection, band     17.017 to 17.054 dB  0.010 dB
Image rejection at 2 MHz        26.21 to 26.39 dB    0.043 dB
Gain at 2 MHz                   -1.988 to -1.914 dB  0.017 dB
Ripple                          0.423 to 0.441 dB    0.004 dB
pad_irr_error, worst tap        0 to 0.0005 dB       0.0001 dB
=============================== ==================== ============

At this corner the RC product has moved the middle zero to 1.6 MHz, so 2
MHz lies on the slope of the null, where a mismatch of a few tenths of a
percent between the phases moves the rejection little. No sample reaches
30 dB over the band (irr_pass 0 of 40), as the three-zero limit predicts.

8. Crossings
============

Each block's shortest bench was run once on the extracted core at the
crossings of the specification's ranges, outside CI, as ``signoff sim
signoff/hinvpolyphase.toml BENCH --corner NAME --at SETTING`` (coreac from
signoff/core.toml). The four cases are listed below with their worst
figures.

=========================== ================================ =========== =========== =========== ===========
Bench, figure               Row limit                        A           B           C           D
=========================== ================================ =========== =========== =========== ===========
ac, least rejection         at least 35 dB (irr, missed)     17.01 dB    17.05 dB    17.04 dB    17.04 dB
ac, ripple                  at most 2 dB                     0.55 dB     0.51 dB     0.17 dB     0.57 dB
coreac, ripple              at most 2 dB                     0.43 dB     0.69 dB     0.34 dB     0.42 dB
ac, rejection at 2 MHz      at least 35 dB (function)        25.6 dB     26.7 dB     27.5 dB     27.5 dB
loops, least phase margin   at least 50 deg                  91.8 deg    92.3 deg    90.1 deg    91.2 deg
startup, 1 us ramp          at most 10 us                    0.99 us     0.99 us     0.98 us     0.99 us
startup, 10 ns ramp         none                             0.047 us    0.066 us    0.031 us    0.041 us
pads, worst tap error       at most 2 dB                     0.00 dB     0.00 dB     0.00 dB     0.00 dB
gates, resistance change    150 ohm budget                   80 ohm      14 ohm      23 ohm      80 ohm
thd, worst single-ended     at most -40 dBc                  -52.0 dBc   -57.1 dBc   -54.0 dBc   -52.3 dBc
idle, supply current        6 mA at 1.2 V, 27 C only         2.25 mA     9.79 mA     4.73 mA     2.25 mA
ctrl_seq, readback errors   none                             0           0           0           0
=========================== ================================ =========== =========== =========== ===========

The cases are A, wcs passives at 85 C with ss devices at 1.08 V (the
highest RC, ``--corner ss_m20C_1v08 --at temp=85``); B, ff devices at -20
C and 1.32 V with bcs passives (the widest loop bandwidth, ``--corner
ff_85C_1v32 --at temp=-20``); C, ff devices at 85 C and 1.08 V with bcs
passives (``--corner ff_85C_1v32 --at vdd=1.08``); and D, ss devices with
bcs passives at 85 C and 1.08 V (``--corner ss_m20C_1v08_lowrc --at
temp=85``).

Every block works at every crossing, and no row is missed there that is
not missed at the corners already (irr, function). The lowest least
rejection, 17.01 dB in case A, lies at the 13 MHz band edge. The supply
current of 9.79 mA in case B lies outside the conditions of
supply_current, which the specification sets at 1.2 V, typical, 27 C.
It is recorded here for the datasheet and needs no change of the design.

9. Model, controller testbench and flow
=======================================

The model bench (bench/model.py) runs at each corner in one ngspice deck:
hinv at its trip point as in the inverter bench, phase_switch and tap_mux
gates with 1 mV across them at a common level of their own replica, every
rppd and cap_cmim of the core as the netlist draws it, and the whole
filter at 2 MHz. R1, R2 and their rppd bulk capacitance are found as
chains from each gate net, C1 and C2 as the cap_cmim units between each
gate and its lagging drive or its output. The extracted wiring is lumped
on the model's nodes, gate to own output into C2 and gate to lagging drive
into C1, and the rest to ground at both ends, four phases averaged. The
nodal model of design/nodal.py with the figures of ``signoff sim
signoff/hinvpolyphase.toml model --corner NAME`` came within 0.02 dB of
the transistors (extracted core, before the resistor trim) at every
corner, and the SystemVerilog model agrees with it within 0.001 dB
(tests/test_model.py).

With the resistor trim, a chain is read as sections in series from the
gate net outwards. A section holds every rppd piece between the same two
nets, so a segment drawn as halves gives two sections and one drawn as
doubles in parallel gives one. The bench copies every piece, with the
same series and parallel arrangement, and measures the whole chain with
every segment in. The MOS devices whose drain and source both lie on one
chain are taken as its trim gates, and any other device on a net inside a
chain stops the bench. Before its analyses the deck runs
bench/trim_search.inc, so the filter is trimmed as the tester trims it and
then measured at the corner with the code found. The bench prints that
``trim_code``, writes the corner's row of design/trim_codes.csv into the
model's package, and runs the model at the same code. The model scales
each stage's whole chains by factor(code) / factor(15), so that code 15
gives the chains as measured. The TRIM input of ppf_model is read like
sel, with an unknown bit taken as clear.

The table below gives the model bench on the schematic core (``signoff
sim signoff/hinvpolyphase.toml model --corner NAME --schematic``, one
corner at a time). The drawn core does not carry the trim yet, so the
extracted core was not run.

================== ========= ============== ================== ===============
Corner             Trim code Model, dB      Transistors, dB    Error, dB
================== ========= ============== ================== ===============
tt_27C_1v20        7         -1.9361        -1.8839            0.0522
ss_m20C_1v08       0         -2.2112        -2.1945            0.0166
ss_m20C_1v08_lowrc 15        -2.0883        -1.9704            0.1178
ff_85C_1v32        15        -1.9293        -1.8250            0.1044
================== ========= ============== ================== ===============

The model leaves out the capacitance of the trim gates, because lumping
it on the gate node moves the model away from the transistors. With the
kit figures of design/kit.py at tt_27C_1v20 and code 7 (0.49, 0.47 and
0.20 pF on the gate nodes of stages 1 to 3), the model's gain went from
-1.936 to -1.956 dB against -1.884 dB on the transistors. The gates sit
inside the chains instead, and their effect there is the largest part of
the error at code 15. In a scratch copy of the ss_m20C_1v08_lowrc deck
with the trim gates of stages 2 and 3 removed (they are off at code 15),
the transistors gave -2.066 dB and the error fell from 0.118 to 0.022 dB.
Over codes 0, 3, 7, 11 and 15 at that corner the error rose with the
segments in, from 0.011 to 0.122 dB.

The hinv width slip of tests/faults/hinv_width.patch (nmos 1.744 um for
17.44 um) moves the model's gm from 5.03 to 1.50 mS at tt_27C_1v20, while
the drawn core keeps its devices. In a scratch copy with the patch
applied, ``signoff sim signoff/hinvpolyphase.toml model --corner
tt_27C_1v20`` printed
gain_error_db = 1.157 (model -2.999 dB, transistors -1.842 dB), on the
extracted core before the resistor trim. On the schematic core the slip
reaches the core's own inverters as well, and the error stays at 0.122
dB. A scratch copy whose core kept an unpatched copy of hinv, as the
drawn core does, gave gain_error_db = 1.214 at trim code 7 (model -3.139
dB, transistors -1.925 dB).

ppf_model takes BAND as band[2:0]. The model bench reads every bank of
the banked core, schematic or flat extracted, as its fixed part between
the gate node and the other node and four groups, each with its units on a
plate net xstageK_<C>t<G>_<phase>, the group switch from the gate node to
the plate and the shorting switch from the plate to the other node. A
cap_cmim, switch or other device on a plate that fits none of these, a
missing group, a group beyond the band table's count, or a switch that is
not an nmos and pmos pair stops the bench. Each unit gets its own instance
in the block deck, as the fixed parts do, and each switch is simulated on
and off with both sides at the common mode, 1 mV across for its
on-resistance. From design/band_table.csv the bench sums, for every
setting, C1 and C2 as the fixed part and the groups on, and the switches'
capacitance to ground at the gate node, at C1's drive point and at C2's
output. An on group switch counts both sides at the gate node, an off
switch half its capacitance at each end. Setting 0's switch capacitance
joins the wire parameters of the same nodes, and the corner package holds
every setting's figures in band_farad. The stage stamps a setting's
difference to setting 0, so setting 0 is stamped as the parameters give it,
bit for bit, whatever the band figures. The switches' on-resistance is not
in the model, because the network has no plate nodes. It is listed in the
corner package. The lowest pole of a group switch and its group is near
25 MHz at tt_27C_1v20, for the largest groups that only setting 1 enables,
whose band ends at 1.5 MHz. A change of setting while running stamps the
difference, as a new trim code does. An unknown band bit reads as clear,
and the reserved codes 5 to 7 end the simulation with an error, because
ppf_ctrl ignores a BAND write of them and such a code can only come from a
testbench.

On the banked schematic, ``signoff sim signoff/hinvpolyphase.toml model
--corner NAME --schematic`` gave the figures below in setting 0. The switches
add 1.94 pF to ground at stage 3's gate node in setting 0, where every
group of its C1 and three of its C2 are on. model/corner_typical.sv was
regenerated from the run at tt_27C_1v20 (``make model-typical
MODEL_VIEW=--schematic``), because the banked circuit's setting 0 carries
that switch capacitance and the package of the extracted core before the
banks does not.

============== ============= ============= =========== =========
Corner         Model         Transistors   Error       Trim code
============== ============= ============= =========== =========
tt_27C_1v20    -2.0166 dB    -2.0266 dB    0.0100 dB   7
ss_m20C_1v08   -2.2630 dB    -2.3564 dB    0.0934 dB   0
============== ============= ============= =========== =========

The same runs put the filter and the model in each narrow setting at its
band centre, after setting 0, and printed the gains below. No row judges
them. The errors were not traced further. The switches' on-resistance,
whose poles with the largest groups sit near 25 MHz at tt_27C_1v20 and
lower at ss_m20C_1v08, is not in the model and acts most in setting 1.

===== ========== ============================== ==============================
BAND  Centre     tt_27C_1v20, model / error     ss_m20C_1v08, model / error
===== ========== ============================== ==============================
1     0.866 MHz  -2.2685 dB / 0.1454 dB         -2.4035 dB / 0.3514 dB
2     1.732 MHz  -1.9192 dB / 0.0586 dB         -2.0337 dB / 0.2260 dB
3     3.464 MHz  -2.4001 dB / 0.0083 dB         -2.5069 dB / 0.2002 dB
4     6.928 MHz  -2.7641 dB / 0.1882 dB         -2.8368 dB / 0.0175 dB
===== ========== ============================== ==============================

The model's unit tests (``make model-test``) hold the gain and the image
rejection at each narrow setting's band centre to design/nodal.py with the
same C, at typical and trim code 7, within the tolerances given with their
figures in the datasheet, section 9. On the nodal model, doubling or
halving any one C, or exchanging C1 and C2 in any stage, moves the gain or
the rejection by at least ten times its tolerance in every narrow setting.
A band_tb run also reads C1 and C2 back from each stage and from the
capacitance matrix, and the switch capacitance stamped at each node, after
a change of setting in both directions. The controller testbench keeps the model in setting 0,
because band_en is the controller's only band output, and ran 3475 checks
with no failure.

With the trim alone, the controller testbench ran 864 checks (3475 with
BAND, section 5) against a reference model of the state. It reads every
tap at the model's pads with both phase orders. It
writes TRIM at every code, checks the reset value 6, CLEAR, the reserved
frames of the NOP space and the readback of the trim bits, and holds the
trim outputs to the reference after every frame. The TRIM bit order fault
gave failures = 162 in a scratch copy. With
swap 0 the image at the pads is at least 120 dB under the wanted signal
and with swap 1 at least 120 dB over it, because the model's phases are
exact. Each tap's pad reading is within 0.011 dB of its own stage and at
least 0.99 dB from every other. The STEP wrap fault gave failures = 138 in
a scratch copy. The reset test runs 200 cycles with sclk, csn and sdi
unknown and 5000 with random values, with a fixed seed, and checks sdo,
swap and sel at every cycle.

10. Per-die trim
================

The trim is planned by design/resistor_trim.py and the zeros and poles by
design/wide.py, on the nodal model of design/nodal.py with the switch
figures of bench/switch.sp (``signoff sim signoff/hinvpolyphase.toml
switch --corner NAME``) at every corner and at the tester's 27 C and 1.20
V. Each segment is 2^bit x 0.0285 of nominal R, widened by its gate's
on-resistance at typical so that a shorted segment loses exactly its step,
and each gate is sized at ss_m20C_1v08 to 0.15 of its segment, where the
nmos reads 7.84 kohm um at the gate node's 0.49 V and the pmos 510 kohm
um. The gates drift from 6.08 to 7.84 kohm um between the tester's
condition and ss_m20C_1v08, which raises R by up to 1.2 % at code 0, while
rppd falls by about 0.9 % from 27 to -20 C.

The tester's search in the nodal model puts every stage's zero, after the
drift to its corner, within the factors below of its design value, over
the four corners, the crossing of wcs passives at 85 C and 22 RC factors
from 0.804 to 1.224.

======= ================ ================
Stage   Least factor     Largest factor
======= ================ ================
1       0.9475           1.0675
2       0.9874           1.0199
3       0.9876           1.0205
======= ================ ================

The middle zero is held at 2.00 MHz, and the high and low zeros are placed
by minimax over 0.3 to 13 MHz with each zero anywhere in its span: 9.601
and 0.4265 MHz, holding 17.99 dB in the worst case of the spans. The poles
were then refined over the four corners, each at the code that its search
found. The nodal model predicts 47.6 to 86.4 dB of image rejection at 2
MHz after the search and at most 0.93 dB of ripple (the crossing) over
those conditions (``make design``).

On the schematic core, before the core was redrawn, top read 47.9, 48.9,
47.0 and 44.3 dB at the pads at tt_27C_1v20, ss_m20C_1v08,
ss_m20C_1v08_lowrc and ff_85C_1v32 with codes 7, 0, 15 and 15 (``signoff
sim signoff/hinvpolyphase.toml top --corner NAME --schematic``), and
pads_mc read 48.1 to 49.8 dB at tap 3 in all 40 mismatch samples at
ss_m20C_1v08, each trimmed for itself (code 0 in every sample).

11. Capacitor banks of the IF band
==================================

The banks are designed by design/bands.py on the nodal model of
design/nodal.py, which carries every switched group in its own state. A
group that is on is its capacitor in series with its group switch to the
gate node. A group that is off is its capacitor shorted by its shorting
switch, and leaves the switch junctions and its bottom plate (Metal5 at
7.1 aF/um2, the kit's extraction figure) on the plate and the other node.
``make design`` writes design/band_table.csv and design/bank_elements.csv
from design/bands.json in under a minute, and ``make design-search``
places the narrow settings again in about half an hour. R1, R2 and their
trim are those of section 10, and setting 0 is the wide design with
today's C1 and C2.

The zeros of each narrow setting are placed by minimax over its band with
each stage's zero anywhere in its span after the trim (the factors of
section 10). They hold 43.33 dB in the worst case of the spans, against
45.2 dB for ideal zeros. The poles start as the equiripple poles over the
band widened by the spans, and are refined over the four corners, each at
the code that setting 0's search found, with the banks rebuilt at every
step. The settings are listed below.

======= ============== ========================= =========================
Setting Band, MHz      Zeros, stages 1 to 3, MHz Poles, stages 1 to 3, MHz
======= ============== ========================= =========================
0       0.3 to 13      9.601, 2.000, 0.4265      22.46, 2.018, 0.2943
1       0.5 to 1.5     1.434, 0.8997, 0.5419     4.242, 0.9681, 0.2029
2       1 to 3         2.868, 1.799, 1.084       9.358, 1.855, 0.4354
3       2 to 6         5.736, 3.599, 2.168       16.91, 3.928, 0.8136
4       4 to 12        11.47, 7.198, 4.335       35.02, 8.086, 1.579
======= ============== ========================= =========================

Each C1 and C2 is a fixed part, the least of its five values, and four
nested groups, so that a setting of rank r enables groups 0 to r - 1. The
table below gives one phase at typical, each part with its group switch
(fingers x nmos/pmos finger width in um, L 0.5 um). Every part is drawn as
one square cap_cmim (design/bank_elements.csv), and the enables of every
setting are in design/band_table.csv, group 0 first.

======== ======== ==================== ==================== ==================== ====================
Element  Fixed    Group 0              Group 1              Group 2              Group 3
======== ======== ==================== ==================== ==================== ====================
C1, 1    1.024 pF 0.200, 1x12.62/6.31  0.824, 1x2.42/1.21   2.048, 1x3.01/1.50   4.096, 1x3.01/1.50
C2, 1    0.513 pF 0.287, 2x9.13/4.57   0.263, 1x0.78/0.50   0.858, 1x1.26/0.63   2.316, 1x1.70/0.85
C1, 2    0.745 pF 0.745, 1x15.12/7.56  1.191, 2x12.09/6.04  0.299, 1x0.50/0.50   2.980, 1x2.19/1.10
C2, 2    0.666 pF 0.705, 1x2.25/1.12   1.298, 1x4.13/2.06   0.236, 1x0.50/0.50   2.660, 1x1.96/0.98
C1, 3    0.571 pF 0.571, 1x14.41/7.20  1.142, 2x14.41/7.20  2.284, 4x14.41/7.20  1.237, 2x15.60/7.80
C2, 3    1.303 pF 1.225, 1x14.56/7.28  2.196, 2x13.06/6.53  2.266, 2x13.47/6.74  3.147, 1x2.31/1.16
======== ======== ==================== ==================== ==================== ====================

The switches are transmission gates with the pmos at half the nmos width,
as the trim gates. A group switch is sized at ss_m20C_1v08 so that its pole
with its own group lies 10 times above the top of the highest band in which
the group is on. The groups that are on in setting 0 are sized otherwise.
Setting 0 keeps today's C, so its poles cannot absorb the switches, and a
switch in C1 lifts the stage's gain at the top of the band while one in C2
lowers it. Their margins are therefore searched per bank, between 5 and
100 times the band top, for the least worst ripple of setting 0 with the
gate-node budget held. The search gives 99 and 100 for stage 1, 32 and 5.0
for stage 2 and 40 and 19 for stage 3 (C1 and C2). The shorting switch
carries no signal current, because the plate follows its other plate
through the group's own capacitor, so it takes the smallest gate, one
finger of 1.0 and 0.5 um.

The predicted figures below are those of the nodal model after the
tester's search in setting 0 (27 C, 1.20 V, 2 MHz). Rejection is the least
over the setting's band at the four corners, the crossing of wcs passives
at 85 C and 22 RC factors from 0.804 to 1.224, each at the code that its
search found. Ripple and swing are the largest at the four corners, the
swing being the largest peak on a gate node or stage output with 150 mV
peak on every input pin.

======= ========================== ================== ==================
Setting Least rejection            Ripple             Swing
======= ========================== ================== ==================
0       17.99 dB (crossing)        1.07 dB (ss)       178 mV (ff)
1       42.06 dB (crossing)        0.11 dB (ss)       218 mV (ff)
2       42.26 dB (crossing)        0.06 dB (ss)       213 mV (ff)
3       42.94 dB (crossing)        0.04 dB (ff)       217 mV (ff)
4       43.32 dB (crossing)        0.06 dB (tt)       219 mV (ff)
======= ========================== ================== ==================

The least rejection of every narrow setting falls at the crossing, at code
0. The corners that pick code 0 or 15 hold at least 43.4 dB, so the trim
range as built keeps every narrow setting above 40 dB at the code that the
search finds, and the banks need no wider range.

The banks hold 159.6 pF of cap_cmim in the core (80.7 pF in setting 0's
parts, 85 pF today), against a budget of 210 pF. The switches on a gate
node, trim gates at their worst code with bank switches in every setting,
come to at most 1.62, 2.65 and 2.91 pF on stages 1 to 3 at ff_85C_1v32,
against 3 pF. Stage 3's node binds the margin search. The nodal model
carries no wiring of the banks, while the extraction of today's core added
116 to 266 fF to every gate node and output.

Setting 0 keeps its trim codes (6, 0, 15 and 15 in the nodal model) and
its rejection at 2 MHz, which the banks move by less than -50 dB of image.
Its ripple does not stay within 0.15 dB of today's at the slow corners. It
rises from 0.74 to 1.07 dB at ss_m20C_1v08 and from 0.19 to 0.50 dB at
ss_m20C_1v08_lowrc, within the 1.5 dB budget (0.40 to 0.32 dB at
tt_27C_1v20, 0.74 to 0.65 dB at ff_85C_1v32). The limit is stage 2's C2,
whose margin sits at the floor of 5, together with the 3 pF on stage 3's
gate node. In a trial with the narrow settings of an earlier search
and a floor of 2, the margin of stage 2's C2 settled at 2.5 and the ripple
returned to 0.72 dB at ss_m20C_1v08 and 0.38 dB at ss_m20C_1v08_lowrc, at
the price of a switch pole only 2.5 times above the band. The design
tests hold this comparison as a listed miss.

12. Banked stages on the schematic
==================================

The IF band settings were tried on the schematic before the core was
drawn again. design/bank_netlist.py writes the three stages with C1 and C2
as capacitor banks and the core that carries the band lines, from
design/bank_elements.csv and design/band_table.csv (design/bands.py,
section 11). During the trial its netlists went to a scratch folder, and
spice/ and the drawn core kept the fixed C1 and C2. With the banks drawn
(section 13), ``make design`` writes them into spice/, spice/hinvpolyphase.spice
carries band0 to band23, and ``make bank-trial`` runs the filter of spice/.

Each C1 and C2 of a phase is a fixed cap_cmim on the gate node and one
cap_cmim for each group. The top plate of a group reaches the gate node
through its group switch, a transmission gate of L 0.5 um sized by the
element design, and the other plate through a shorting switch of 1/0.5 um
and 0.5/0.5 um. An off group therefore has no voltage across it and
carries no current, and its top plate always has a DC path. Every enable
line drives its group in all four phases through a local generator. The
group gate is the NOR of the inverted enable and the delayed shorting
gate, and the shorting gate is the NOR of the enable and the delayed group
gate. Each delay is the inverter that makes the pmos gate followed by an
inverter of 0.5/2 um and 1/2 um, so a switch can close only after the
other one has opened.

The banked stage keeps the ports of today's stage and adds its enable
lines, as listed below.

==================== ===================================================
Port                 Function
==================== ===================================================
a0 to a270           drive points, from the source or the stage before
y0 to y270           outputs
trim0 to trim3       trim bits (trim2 and trim3 in stage 1)
en_c1_0 to en_c1_3   C1 group enables, group 0 first
en_c2_0 to en_c2_3   C2 group enables, group 0 first
vdd, vss             supply
==================== ===================================================

The core connects the enables of each stage to band_en as follows.

============ ================= =================
Stage        en_c1_0 to 3      en_c2_0 to 3
============ ================= =================
1            band0 to band3    band4 to band7
2            band8 to band11   band12 to band15
3            band16 to band19  band20 to band23
============ ================= =================

12.1 Trial
----------

``make bank-trial CORNER=NAME`` runs one ngspice
deck of the whole filter on the schematic. The deck takes the corner's
model sections as ``signoff sim`` writes them, runs on one thread, and has
the 1 kohm sources on vcm, the 1 pF loads and the 10 pF pads of
bench/fixture.inc. It finds the trim code with bench/trim_search.inc in
setting 0 and keeps it for every setting. For each setting it then sets
the band lines from the band table, checks in an operating point that
every group and shorting gate lies within 5 % of the rail that the table
asks for, and sweeps the positive and the negative sequence over the band
widened by 3 %. bench/bank_trial.py reads the least image rejection over
the band and the ripple within it with the functions of bench/measure.py.
Every operating point needs gmin stepping with the 24 generators in
place, and converges. A scratch copy of the core with band0 and band1
swapped at stage 1 failed the gate check in setting 0.

The trial gave the figures below on the schematic with the bank sizes of
section 11 (``make bank-trial CORNER=NAME`` at each corner, with
``SWITCHING=1`` at ss_m20C_1v08). The trim codes were 7, 0, 15 and 15.
Rejection is the least over the setting's band and ripple the spread of
the gain within it.

======= ============== =============== =============== ================== ===============
Setting Band           tt_27C_1v20     ss_m20C_1v08    ss_m20C_1v08_lowrc ff_85C_1v32
                       IRR, ripple dB  IRR, ripple dB  IRR, ripple dB     IRR, ripple dB
======= ============== =============== =============== ================== ===============
0       0.3 to 13 MHz  18.29, 0.51     18.23, 0.80     18.39, 0.19        18.38, 0.75
1       0.5 to 1.5 MHz 44.34, 0.07     44.65, 0.09     44.67, 0.03        44.67, 0.15
2       1 to 3 MHz     44.35, 0.07     44.63, 0.04     44.67, 0.03        44.64, 0.14
3       2 to 6 MHz     44.34, 0.11     44.53, 0.05     44.54, 0.15        44.51, 0.19
4       4 to 12 MHz    44.20, 0.20     44.04, 0.18     43.48, 0.41        44.02, 0.27
======= ============== =============== =============== ================== ===============

Setting 0 is today's wide response, and its least rejection of 18 dB is
the known shortfall of the irr rows. The fixed-C schematic reads 18.29 dB
and 0.65 dB of ripple at tt_27C_1v20 and 18.23 dB and 0.56 dB at
ss_m20C_1v08 (``signoff sim signoff/hinvpolyphase.toml ac --corner NAME
--schematic``). The banks leave the rejection as it was and move the
ripple to 0.51 dB at typical and 0.80 dB at ss_m20C_1v08. The nodal model
of section 11 predicts 0.32 and 1.07 dB, so it overstates the rise at the
slow corner by about 0.3 dB, as it did for the first cut of the banks
(1.64 dB predicted, 1.30 dB on the schematic).

Every narrow setting holds 43.48 dB or more at the four corners, 0.2 to
2.6 dB above the nodal model's least over the corners and RC factors
(section 11), with at most 0.41 dB of ripple. With the first cut of the banks, the
narrow settings read 0.7 to 0.9 dB more rejection at typical than the
model, most of it from the trim code. Codes 6 and 7 put the stage 2 and 3
zeros at 0.988 and 1.016 of their design values in the model, about as far
either side, and the schematic's search picks 7 where the model's picks 6.
At code 7 the model came within 0.35 dB and 0.15 dB of the transistors. At
ss_m20C_1v08 both use code 0, and the model spread the narrow settings
wider than the schematic (43.4 to 45.2 dB against 44.0 to 44.7 dB), with
the least at the lower band edge in every narrow setting. The model's
estimated wires and bottom plates do not explain it, because the model
without them moved by 0.05 dB at most. The remaining candidate is the
switch model, which takes the gates' resistance and capacitance per um at
the replica's level and as linear elements. These runs do not separate it
further. Nothing here is extracted, and no mismatch was run.

12.2 Break before make
----------------------

``SWITCHING=1`` adds a transient of one stage alone on the replica's
level, with the enable of its widest group pulsed (stage 3, C1 group 2,
57.64 um of nmos a phase in four fingers). A switch is counted as conducting
from the moment its nmos gate passes 20 % of the supply or its pmos gate
falls below 80 %, well before either device conducts at the gate node's
level. At ss_m20C_1v08 the shorting switch opened 0.98 ns before the group
switch closed, the group switch opened 0.66 ns before the shorting switch
closed, and at no time did both conduct.

12.3 Failures met
-----------------

Each failure met in the trial is listed with its cause and fix.

Two devices of one name
  The first writer named the second pull-down of the group gate's NOR
  and the nmos of the inverter that makes the pmos gate both xmn_c1g0b,
  because the suffix b meant both a second input and an inverse. The NOR
  devices now end in _a and _b, and the writer's tests fail on a repeated
  instance name.

Band lines lost between analyses
  The first deck set the band lines from a vector made after the trim
  search. It lived in the plot of the last analysis and vanished with the
  next one, so every alter of the band lines failed with "no such vector"
  while ngspice still exited 0. The trial fails on every error line of the
  log, which caught it. The vector now lives in the const plot.

Printed gate levels split by notes
  ngspice writes its gmin stepping notes to stderr, which cut the printed
  gate levels mid-line in a combined log, so a level went missing. The
  trial keeps stdout and stderr apart and reads the levels from stdout.

13. Banked core drawn
=====================

layout/core.py draws the banked stages, as doc/core_layout.rst describes.
Each failure met on the way is listed with its cause and fix.

Bank table out of reach of KLayout's Python
  The drawing takes its bank sizes through read_banks() of
  design/bank_netlist.py, which imported design/bands.py and with it
  scipy, which $PYTHON_EXE lacks. The band and bank tables and their
  readers moved to design/bank_table.py, which needs no scipy, and
  bands.py takes them from there.

pSD spacing between switch PCells
  With the bank switch PCells 0.6 um apart, the pSD layers of neighbouring
  pmos PCells came 0.24 um apart, and DRC reported pSD.b (0.31 um) 360
  times. The PCells now stand 0.7 um apart.

Gate nodes coupled across phases
  In the first cut the four gate node tracks of a shelf channel lay side
  by side, and a gate node coupled 148 fF (stage 1) and 173 fF (stage 3)
  to the next phase's gate node, which acts as a misplaced C1 or C2. Each
  shelf channel now parts the phases by vss tracks, with a gate node next
  to a vss track, which brought the coupling to 53 to 61 fF, most of it in
  the trunks and trim channels as before. A trial with the gate node next
  to its own other plate instead coupled it 100 to 147 fF to that plate,
  which detunes the stage's zero: irr_2mhz fell from 47.94 to 45.41 dB at
  ss_m20C_1v08 (ac bench, extracted core, one corner a run).

Core over its area budget
  With every shelf over the trim and one block to a shelf, the core
  covered 0.533 mm2 against 0.40 mm2. Shelves now stand beside the trim as
  well, where their channel crosses no track of the trim, blocks share
  shelves, and the script searches the column widths for the least area.
  The core covers 0.391 mm2.

14. Narrow settings on the extracted core
=========================================

The benches of the narrow settings run on the extracted banked core in the
sign-off run of the filter. Each failure met there is listed with its cause
and fix.

Plots of the trim search held gigabytes
  Every AC point of the search left a plot with every node of the
  extracted core, about 10 MB each, so one search held 1.6 GB, the ac
  bench 3.6 GB and the model bench 7.5 GB, and a loops run was killed by
  the kernel at 13 GB. Eight such runs at once would exhaust the machine's
  23 GB. bench/trim_search.inc now destroys each point's plot once read,
  which brought the ac bench to 355 MB with the same figures, and loops
  frees each loop's sweeps once written.

Search time
  The banked core is about 2.5 times the devices of the core before it,
  and each AC point of the search takes 0.6 to 2 s of operating point, so
  the 32 points of a search took most of every AC bench. The tester keeps
  the code of the smallest image, so the wanted signal is now read once,
  at the deck's starting code, and only scales the printed rejection. It
  moves by 0.9 dB over the codes, and the codes found are unchanged (ac at
  the four corners).

Startup run length
  The startup deck ran 20 us in each of four transients. The settling
  figure is read against the last 1 us, so 12 us still resolves a settling
  time of 11 us, past the 10 us limit. The figures at ss_m20C_1v08 were
  unchanged (1.0142 us).

A group slip in one phase hides from the band rows
  A slip of one phase's group shows mostly as conversion between the
  sequences, while the band rows read each sequence's own response. In
  BAND 1 at tt_27C_1v20, phase 90's stage 2 C1 group 3 at twice its value
  read 41.4 dB on the schematic against 44.4 dB, and at ten times 34.1 dB
  on the extracted core against 42.2 dB. A phase of C2 at ten times left
  the figure unchanged, because C2 sets the pole and not the zero. The
  planted slip therefore takes twenty times the group, which reads
  31.3 dB at tt_27C_1v20 and 32.8 dB at ss_m20C_1v08 (bands, extracted
  core). Smaller slips of one phase are left to LVS, which holds the
  drawing to the netlist, and to the netlist writer's tests.

Distortion in setting 1
  Setting 1 puts 217 mV peak on the inner stage outputs at ss_m20C_1v08,
  and its THD of -41.12 dBc is within 1.1 dB of the -40 dBc limit, against
  -50.86 dBc in setting 0 (thd, extracted core). The nodal model predicted
  the swing (218 mV). No change was made, since the row is met at both slow
  corners.

15. Sign-off time
=================

With the banks, CI took 3,169 s on 8 cores against the 30 minutes of the
plan. The filter's benches are throughput-bound: the run keeps every core
busy, so its time is the sum of the runs' times over eight. Each cause
below was found by timing one bench at one corner (``signoff sim
signoff/hinvpolyphase.toml BENCH --corner NAME -j 1``); every fix keeps the
rows, the corners, the sample count and the design as they were.

Operating points took most of every AC bench
  Every AC point of a trim search is a new operating point, and on the
  extracted core each took 0.7 to 1.5 s, most of it in a plain Newton start
  that ran out of its 100 iterations at most codes before gmin stepping
  took over. noopiter in the configuration's [spice] options starts with
  gmin stepping. One mismatch sample of the mc deck at ss_m20C_1v08 took
  19 s against 31 s, and its output files were identical.

Each mismatch sample was searched three times
  mc, pads_mc and bands_mc each ran the 40 samples, and each trimmed every
  sample for itself, so every sample's search ran three times, with the
  netlist read and the circuit built each time. bench/mc.sp runs the
  response, the pads and the narrow settings of a sample after one search,
  as the part is trimmed once; bench/measure.py mc prints the figures of
  all three. Two samples at ss_m20C_1v08 gave the same figures, to the
  last digit printed, as the three benches, and a sample takes 43 s.

reset rebuilt the extracted circuit
  The pads deck reset the circuit six times, bands four times and loops
  five, each about 3 s on the extracted core. The decks now move the tap,
  swap and band lines by alter, and bench/band_set.inc, written with the
  band sources, sets every band line of a setting.

Transient steps shorter than the figures need
  thd stepped 1 ns. At 2 ns, 250 points a period, it read -41.1218 dBc
  against -41.1215 dBc at ss_m20C_1v08, in 364 s against 667 s. A run
  shortened from 12 to 8 us read -41.1346 dBc with 32 uV of drift against
  0.2 uV, less settled and less severe, and was not taken. startup stepped
  5 ns; at 10 ns its figures moved by at most 0.6 ns (1.0143 against
  1.0142 us at ss_m20C_1v08), in 127 s against 210 s.

STEP waited as long as SET
  The top bench waited 4 us after every frame, though STEP moves only the
  tap on the pads and leaves the filter as it was. It now waits 1 us, as
  the datasheet gives, and the run is 57.5 us in place of 69.5 us. Every
  figure at tt_27C_1v20 was the same (irr_db 45.712 dB, band_irr_db
  51.765 dB, every tap error 0 dB). A window of 1 us was tried as well;
  bench/measure.py refuses a window of fewer than four periods, and the
  window stays at 2 us.

The tap cross fault reran the top transient
  tap_cross crosses sel1 and sel2 in the controller's output bridge, and
  only top read it, after its trim search and about nine minutes of
  transient. ctrl_seq runs the controller through the same bridge on the
  top bench's frames; it now also writes every output pin, and
  ``bench/frames.py controller`` counts the pins that miss the level of
  the frames sent so far, read a clock period ahead of each frame. The row
  controller_pins holds the count at 0 at every corner. Under the fault it
  read 10 (sel1 and sel2 wrong in the five samples with tap 1 or 2 on) at
  tt_27C_1v20, in 9 s. The same run's sdo readback, which top prints only
  as a failed figure when a bit is wrong, is held at 0 by
  controller_readback.

pytest and the core's run waited for each other
  make test ran pytest, then the core's sign-off run, then the filter's,
  though pytest and most of the core's run use one process at a time. They
  now run side by side, each into its own log under build/test/.

The top transient outran its time-out on slower cores
  On a clean clone of c9ab718 on a machine of 2.0 GHz cores, top at
  tt_27C_1v20 had not finished after its 20 minutes, so four rows gave no
  value. Alone at that corner it took 1,426 s with the figures of the
  last landing (irr_db 45.712 dB, band_irr_db 51.765 dB). Its time-out is
  now 60 minutes, and CI took 3,351 s there on e53c09d and 3,072 s on
  edfbfe7 (ci_time in signoff/pending).
