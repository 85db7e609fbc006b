==========================================================
hinvpolyphase: inverter-based polyphase filter, SG13G2
==========================================================

1. Description
==============

hinvpolyphase is a three-stage active-RC polyphase filter for the low-IF
receiver of a radio chip on IHP SG13G2. It takes the four phases of a
quadrature IF, passes positive frequencies from 0.3 to 13 MHz and
attenuates the image at negative frequencies. Every amplifier is a CMOS
inverter of sg13_lv devices (hinv), used as a transconductor and biased at
its trip point by its own feedback resistor, so the filter runs from one
1.2 V rail with no op-amp and no bias network. Each stage realises
H(s) = -(R2/R1)(1 - jsR1C1)/(1 + sR2C2), with C1 of each phase hung on the
neighbouring phase, which places the stage's zero at negative frequency.
The elements are the kit's rppd resistors and cap_cmim capacitors. R1
and R2 of every stage carry trim segments under a 4-bit code, TRIM, which
takes out the spread of the RC product of rppd and cap_cmim on each die,
so that the middle zero lands on 2.00 MHz. A 3-bit register, BAND, selects
the specified wide response or one of four narrow bands by capacitor banks
in the core (section 8).

A replica inverter with its input tied to its output sets the input common
mode (vcm) at the trip point of the stage inverters. A test mode reverses
the input phase order and routes the output of any stage to four test
pads, so that a tester with one quadrature source reads the image
rejection. The serial controller ppf_ctrl sets the test mode. The block
diagram is shown below.

::

   in0   ---+  +--------------+   +---------+   +---------+   +---------+
   in90  ---+--| phase_switch |---| stage1  |---| stage2  |---| stage3  |---+--- out0..out270
   in180 ---+  +------^-------+   +----+----+   +----+----+   +----+----+   |
   in270 ---+         | swap           |  y1         |  y2         |  y3    |
                      |                +-------------+-------------+--------+
    sclk csn sdi  +---+------+                       |
    rst_n sdo ----| ppf_ctrl |--- sel[3:1] ------> tap_mux ------------------- pad0..pad270
                  +----------+
                  replica (input tied to output) -------------------------- vcm

The figures of this datasheet come from the runs listed below. Each table
names its run and whether its figures come from the model, the schematic
or the extracted layout. In every transistor run the core is the
extracted netlist of the drawn core, and the replica, phase_switch and
tap_mux are simulated from their schematics, because they are not drawn.

=============== ==================================================================
Run             Command
=============== ==================================================================
Sign-off        ``make test`` (``signoff run`` on both configurations, as CI runs it)
Release         ``make release`` (``signoff run --release``), run on the revision before the capacitor banks
Core            ``signoff run signoff/core.toml`` (the drawn core alone)
Bank trial      ``make bank-trial CORNER=NAME`` (the banked stages on the schematic, section 8)
THD levels      ``make thd-levels`` (the thd deck of the slow corners at six levels)
Model records   ``make model-records`` (the model over 0.1 to 100 MHz)
=============== ==================================================================

2. Pins
=======

The pins of the filter (spice/hinvpolyphase.spice) and of its controller
(rtl/ppf_ctrl.sv) are listed below.

=========================== ========= ================================================
Pin                         Direction Function
=========================== ========= ================================================
in0, in90, in180, in270     input     IF phases, in90 lagging in0 for the wanted signal
out0, out90, out180, out270 output    filter outputs, stage 3
pad0, pad90, pad180, pad270 output    test pads, the tapped stage's outputs
vcm                         output    input common mode, the replica's trip point
rst_n                       input     controller reset, active low, asynchronous
sclk                        input     serial clock, rising edge samples sdi
csn                         input     frame select, active low
sdi                         input     serial data in, MSB first
sdo                         output    serial data out, launched on falling sclk
vdd, vss                    supply    1.2 V rail and ground
=========================== ========= ================================================

swap, sel[3:1] and trim[3:0] run from ppf_ctrl to phase_switch, tap_mux
and the core inside the IP. The analog blocks make their own
complementary gate drive from them. band_en[23:0] carries the capacitor
group enables of the BAND setting (section 7). The core takes band_en on
band0 to band23, which must carry the enables of a setting (setting 0 for
the specified response) and must never be left open.

3. Operating conditions
=======================

The IP is specified and simulated under the conditions below.

=============================== ============ ============ ============ ==========
Parameter                       Min          Typ          Max          Unit
=============================== ============ ============ ============ ==========
Supply voltage vdd              1.08         1.20         1.32         V
Temperature                     -20          27           85           C
Source impedance, each phase                 1                         kohm
Load on each output                          1                         pF
Load on each pad                             10                        pF
Input amplitude, each pin                                 150          mV peak
Serial clock sclk                                         10           MHz
=============================== ============ ============ ============ ==========

The sources must ride on vcm, which lies between 0.49 and 0.60 V over the
corners (inverter bench, schematic). The IP has no power-on reset, so
rst_n must be held low until the supply has settled. The filter's outputs
settle within 1 us of a 1 us supply ramp (section 4). After SET, CLEAR or
a TRIM write, readings at the pads must wait 4 us for the slowest pole to
settle. STEP moves only the tap on the pads and leaves the filter as it
was, so readings after it wait 1 us. The trim code of each die must be
written after every reset (section 6).

4. Electrical characteristics
=============================

The figures below come from the sign-off run of this revision on the
extracted core with its capacitor banks, in setting 0 and with the pads
off (tap 0) unless a row says otherwise. A blank cell is a corner at
which the specification does not judge the row. Corners are named by
process, temperature and supply. The two slow corners differ in their
passives, wcs at ss_m20C_1v08 and bcs at ss_m20C_1v08_lowrc (bcs also at
ff_85C_1v32).

======================================== ========= ========= ========= ========= ============ =========
Parameter                                tt 27 C   ss -20 C  ss -20 C  ff 85 C   Limit        Status
                                         1.20 V    1.08 V    1.08 V    1.32 V
                                                   wcs       bcs
======================================== ========= ========= ========= ========= ============ =========
TRIM code found by the search            5         0         13        13
Image rejection, least over 0.3-13 MHz   17.71 dB  17.69 dB  17.75 dB  18.16 dB  35 dB min    missed
Image rejection at 2 MHz                 45.46 dB  47.94 dB  41.85 dB  40.53 dB  35 dB min    met
Image null against the code table,       0.62 %    0.92 %    1.06 %    0.78 %    1.4 % max    met
worst of 16 codes and 3 stages
Gain at 2 MHz, positive frequency        -1.83 dB  -2.27 dB  -1.87 dB  -1.71 dB
Passband ripple, 0.3-13 MHz              0.51 dB   1.09 dB   0.46 dB   0.82 dB   2 dB max     met
THD, 150 mV peak a pin, 2 MHz, worst               -41.12    -42.48              -40 dBc max  met
of settings 0 and 1                                dBc       dBc
Phase margin, least of 13 loops in       74.3 deg  74.3 deg  77.5 deg  76.8 deg  50 deg min   met
every setting
Image rejection at the pads, error       0.00 dB   0.00 dB   0.00 dB   0.00 dB   2 dB max     met
Supply current, idle                     4.81 mA                                 6 mA max     met
Settling after a 1 us supply ramp,       1.23 us   1.01 us   1.00 us   1.35 us   10 us max    met
worst of settings 0 and 1
Whole circuit, image rejection at pads   45.71 dB  47.47 dB  41.90 dB  40.48 dB  35 dB min    met
Whole circuit, worst tap at the pads     0.00 dB                                 2 dB max     met
against its own stage
Input-referred noise at 2 MHz            28.68     26.69     28.03     32.54     30 max       missed
                                         nV/rtHz   nV/rtHz   nV/rtHz   nV/rtHz   (stretch)
======================================== ========= ========= ========= ========= ============ =========

Every bench trims the part as the tester does (section 6) at 27 C and
1.20 V with the corner's process and passives, and then measures at the
corner's own temperature and supply. The whole-circuit row runs ppf_ctrl
in Icarus through d_cosim, writes the code found through the controller
and reads every tap at the pads with both phase orders. It is met at
every corner (function_tt and function). The loops bench puts the pads
on the stage whose loop it opens, the last stage for the replica, so the
phase margins include the pads' load. Noise is an estimate from
.noise, referred to the input with the positive-sequence gain. The
stretch row of 40 dB image rejection at typical is missed with 17.71 dB,
because three zeros hold at most 18.9 dB over the band. In setting 0
alone the THD is -50.86 and -51.42 dBc at the slow corners. Against the
core before the banks, the longer gate-node wiring of the banks lowers
the image rejection at 2 MHz by 0.6 to 2.1 dB and the least over the band
by 0.2 to 0.7 dB.

Under mismatch, 40 samples with a fixed seed at ss_m20C_1v08 (sign-off
run, extracted core), each trimmed for itself, gave a least rejection over
the band of 17.59 to 17.70 dB, so no sample reached 30 dB, against 37 of
40 required (irr_mismatch, out of reach). The tester's reading at 2 MHz at
the pads spread from 46.89 to 48.36 dB, so all 40 samples hold 35 dB
(function_mc, at least 37 of 40), and the pad reading stayed within
0.0011 dB of the direct output. Every sample found code 0.

The drawn core alone (core run, extracted layout) keeps its ripple at
0.51 dB (tt_27C_1v20), 1.09 dB (ss_m20C_1v08), 0.46 dB
(ss_m20C_1v08_lowrc) and 0.82 dB (ff_85C_1v32), against 2 dB.

The response at both signs of frequency and the image rejection over the
band are shown below for the four corners (sign-off run, extracted core).

.. image:: response_corners.png

.. image:: rejection_band.png

The mismatch spread of the image rejection is shown below (sign-off run,
extracted core, ss_m20C_1v08).

.. image:: mismatch.png

THD against the input level at the slow corners is shown below (THD
levels run, extracted core before the capacitor banks, setting 0). The
level at each pin is set from an AC run as in the thd bench. The worst
single-ended THD stayed under -48 dBc up to 300 mV peak. The sweep was not
run again on the banked core, whose setting 1 reads -41.12 dBc at 150 mV.

.. image:: thd_level.png

5. Test mode
============

ppf_ctrl receives 8-bit frames on sdi, MSB first, while csn is low,
sampled on rising sclk at up to 10 MHz. A frame acts on its eighth bit,
and csn high clears a partial frame. The commands are listed below.

============ ======= =====================================================
Frames       Name    Action
============ ======= =====================================================
0x00 to 0x0F NOP     none
0x10 to 0x1F TRIM    trim = bits 3:0
0x20 to 0x24 BAND    band = bits 2:0
0x25 to 0x27 BAND    reserved codes 5 to 7, no change
0x28, 0x29   PAGE    readback page = bit 0
0x2A to 0x3F NOP     none
0x40 to 0x7F SET     swap = bit 0, tap = bits 2:1 (0 pads off, 1 to 3 stage)
0x80 to 0xBF STEP    tap = 1, 2, 3, 1 and so on, from 0 to 1
0xC0 to 0xFF CLEAR   swap = 0, tap = 0, trim, band and page kept
============ ======= =====================================================

With swap 0 the filter passes the tester's quadrature source as the wanted
signal. With swap 1 phase_switch exchanges in90 and in270, so the same
source reaches the filter as the image. The image rejection of the tapped
stage is the ratio of the two pad readings at the same frequency. The pads
carry the stage outputs through tap_mux gates of 77 ohm at typical and
143 ohm at the slow corners (model bench of the release run, schematic).
Their reading at 2 MHz agrees with the direct output within 0.0017 dB in
amplitude and 0.0001 dB in image rejection at every corner (release run,
top bench, extracted core). A tap loads its stage with the pad's 10 pF
through tap_mux, so the pads serve the image reading at 2 MHz and not the
passband.

6. Trim
=======

R1 and R2 of every stage are a fixed part and trim segments towards the
stage's gate node, each segment shorted by a transmission gate while its
bit is clear. R1 and R2 share the code, so the stage gains and the bias
do not move. In stages 2 and 3 the code spans R from 0.817 to 1.244 of
nominal in 15 equal steps of 0.0285 of nominal, which covers the RC
product of rppd and cap_cmim from 1.224 down to 0.804. Stage 1 follows
TRIM[3:2] alone, at the centre of each group of four codes, because gates
fine enough for its 9 to 14 kohm would load its gate nodes too much. Each
gate is sized at ss_m20C_1v08 to 0.15 of its own segment, and the gates on
any gate node hold at most 2.1 pF (ff_85C_1v32, stage 2). The zeros of the
filter are placed for what each stage keeps after the trim, and the middle
zero sits on 2.00 MHz.

Every code is judged on the transistors at every corner. The codes bench
steps all 16 codes and finds the image null of each stage, whose frequency
relative to the reset code must follow the code table within 1.4 %, half a
step of stages 2 and 3 (row trim_codes, section 4).

The R factor of each stage at every code, at typical, is given below
(design/trim_codes.csv, element design program, with the other corners).

==== ======== ======== ======== ======== ======== ========
Code Stage 1  Stage 1  Stage 2  Stage 2  Stage 3  Stage 3
     R1       R2       R1       R2       R1       R2
==== ======== ======== ======== ======== ======== ========
0    0.8595   0.8598   0.8168   0.8170   0.8169   0.8171
1    0.8595   0.8598   0.8453   0.8455   0.8454   0.8455
2    0.8595   0.8598   0.8738   0.8739   0.8738   0.8740
3    0.8595   0.8598   0.9022   0.9023   0.9023   0.9024
4    0.9734   0.9735   0.9307   0.9309   0.9307   0.9308
5    0.9734   0.9735   0.9591   0.9594   0.9592   0.9593
6    0.9734   0.9735   0.9876   0.9878   0.9876   0.9877
7    0.9734   0.9735   1.0161   1.0162   1.0161   1.0162
8    1.0870   1.0873   1.0446   1.0447   1.0446   1.0447
9    1.0870   1.0873   1.0730   1.0731   1.0730   1.0732
10   1.0870   1.0873   1.1015   1.1015   1.1015   1.1016
11   1.0870   1.0873   1.1299   1.1299   1.1299   1.1301
12   1.2009   1.2010   1.1584   1.1585   1.1584   1.1585
13   1.2009   1.2010   1.1868   1.1870   1.1868   1.1870
14   1.2009   1.2010   1.2153   1.2154   1.2153   1.2154
15   1.2009   1.2010   1.2438   1.2438   1.2437   1.2439
==== ======== ======== ======== ======== ======== ========

Each die is trimmed once on the tester, as follows.

1. Hold the part at 27 C and 1.20 V and apply a 2.00 MHz positive-sequence
   tone (in90 lagging in0) on vcm through the 1 kohm source.
2. Send SET with swap 1 and tap 3 (0x47).
3. For each code from 0 to 15, send TRIM (0x10 plus the code), wait 4 us
   and read the amplitude at the four pads, which is the image of the
   whole filter.
4. Keep the code with the smallest image and store it in the chip's own
   non-volatile memory.

The code must be written after every reset, which sets TRIM to 6, the
code nearest nominal RC. rppd moves by 1.1 % from 27 to 85 C, and the
design allows for that drift and the gates' after the trim. The codes
that the sign-off run found at each corner, and the image rejection that
the tester reads at each code, are shown in section 4 and below.

The tester's reading at every code is shown below for the four corners,
with the code that each keeps circled (sign-off run, extracted core, the
search of the ac bench). Each reading is the image at that code against
the wanted signal at the reset code.

.. image:: trim_search.png

7. Registers
============

The controller holds the state below. rst_n clears every register, the
bit counter and the sdo shift register, so the pads are off and the phase
order is normal after reset.

=========== ====== ========= =============================================
Register    Bits   Reset     Function
=========== ====== ========= =============================================
swap        1      0         input phase order, 1 exchanges in90 and in270
sel[3:1]    3      000       one-hot tap, sel[N] puts stage N on the pads
trim[3:0]   4      0110      resistor trim code, 6 is nominal RC
band        3      000       BAND setting, 0 to 4
band_en     24     setting 0 capacitor group enables of the BAND setting
page        1      0         readback page
count       3      000       bit counter of the frame, cleared by csn high
received    7      0         frame bits shifted in, cleared by csn high
readback    7      0         sdo shift register, cleared by csn high
=========== ====== ========= =============================================

band_en is decoded from band on each BAND write and held in flops, like
sel and trim, so the group switches cannot glitch. Its bits are the
group enables of the band table (design/band_table.csv), one for each
switched group, in the order below, group 0 of each element first.

========= ===================
band_en   Element
========= ===================
3:0       stage 1, C1
7:4       stage 1, C2
11:8      stage 2, C1
15:12     stage 2, C2
19:16     stage 3, C1
23:20     stage 3, C2
========= ===================

During each frame sdo shifts out the state held when the frame began,
MSB first, as one of the bytes below. A PAGE frame selects the byte of
the frames after it, and reset selects page 0. sdo is low while csn is
high.

======= ============================================= ===========
Bits    Page 0                                        Page 1
======= ============================================= ===========
7       0                                             0
6:3     trim                                          0
2:1     tap, the binary form of sel[3:1] (0 pads off) band[2:1]
0       swap                                          band[0]
======= ============================================= ===========

8. Programmable IF band
=======================

BAND selects one of five settings of the filter's response. Setting 0 is
the specified wide response, and settings 1 to 4 are narrow bands for
low-IF receivers with an IF of 1, 2, 4 and 8 MHz. Neighbouring narrow
settings overlap by a ratio of 1.5, so any signal band of that ratio
between 0.5 and 12 MHz lies inside one of them. R1 and R2 and their trim
are the same in every setting, and C1 and C2 of every stage are capacitor
banks. The settings are listed below with the zeros and poles of the
element design (design/bands.py, ``make design``) and the least image
rejection over the band that its nodal model predicts after the tester's
search in setting 0, over the four corners, wcs passives at 85 C and RC
factors of 0.804 to 1.224.

===== ============== ========================== ========================== ===========
BAND  Band           Zeros, stages 1 to 3       Poles, stages 1 to 3       Least IRR
                     MHz                        MHz                        predicted
===== ============== ========================== ========================== ===========
0     0.3 to 13 MHz  9.601, 2.000, 0.4265       22.46, 2.018, 0.2943       17.99 dB
1     0.5 to 1.5 MHz 1.434, 0.8997, 0.5419      4.242, 0.9681, 0.2029      42.06 dB
2     1 to 3 MHz     2.868, 1.799, 1.084        9.358, 1.855, 0.4354       42.26 dB
3     2 to 6 MHz     5.736, 3.599, 2.168        16.91, 3.928, 0.8136       42.94 dB
4     4 to 12 MHz    11.47, 7.198, 4.335        35.02, 8.086, 1.579        43.32 dB
===== ============== ========================== ========================== ===========

Each C1 and C2 is a fixed cap_cmim and four groups, nested so that a
setting of higher capacitance enables a superset of the groups. A group
that is on hangs on the gate node through its group switch, and a group
that is off is shorted by its shorting switch, so it carries no current
and every plate keeps a DC path. The enables of every setting are those of
design/band_table.csv, and band_en carries them from ppf_ctrl (section 7).
The banks hold 159.6 pF of cap_cmim in the core.

The part is trimmed once in setting 0 (section 6), and the same code
serves every setting. After a BAND write, readings must wait ten time
constants of the new setting's slowest pole, which are 5.4, 7.8, 3.7, 2.0
and 1.0 us in settings 0 to 4 at nominal RC. A wait of 8 us covers every
setting.

The narrow settings are judged on the extracted core at every corner by
the bands bench, each part trimmed in setting 0 as the tester does and
then switched to its setting. The figures below come from
``signoff run signoff/hinvpolyphase.toml`` (bands and ac benches,
extracted core). Rejection is the least over the setting's band and ripple
the spread of the gain within it.

===== ============== ============== ============== ============== ========
BAND  tt 27 C        ss -20 C       ss -20 C       ff 85 C        Limit
      1.20 V         1.08 V, wcs    1.08 V, bcs    1.32 V
===== ============== ============== ============== ============== ========
0     17.71 dB       17.69 dB       17.75 dB       18.16 dB       35 dB
      0.51 dB        1.09 dB        0.46 dB        0.82 dB        2 dB
1     42.20 dB       43.64 dB       42.33 dB       44.00 dB       35 dB
      0.11 dB        0.11 dB        0.04 dB        0.21 dB        2 dB
2     43.05 dB       43.46 dB       43.15 dB       44.79 dB       35 dB
      0.14 dB        0.05 dB        0.13 dB        0.25 dB        2 dB
3     44.75 dB       42.86 dB       44.39 dB       44.24 dB       35 dB
      0.29 dB        0.13 dB        0.39 dB        0.44 dB        2 dB
4     44.45 dB       40.66 dB       43.11 dB       41.44 dB       35 dB
      0.41 dB        0.27 dB        0.61 dB        0.51 dB        2 dB
===== ============== ============== ============== ============== ========

The first line of each setting is the image rejection and the second the
ripple. Setting 0 is the specified response, whose rejection over 0.3 to
13 MHz three zeros hold near 18 dB (irr, section 12). The trim codes found
were 5, 0, 13 and 13. Every narrow setting also holds the aimed 40 dB at
every corner. Under mismatch, 40 of 40 samples at ss_m20C_1v08, each
trimmed for itself, held at least 35 dB over the band in every narrow
setting, the least being 40.34 dB (mc bench, setting 4). Through the
controller, with TRIM and BAND 2 written by frames and tap 3 read at the
pads 12 us after the BAND write, the image rejection at 2 MHz is 51.76,
50.58, 50.95 and 49.73 dB at the four corners (band_function, top bench).

Setting 1 bounds the narrow settings in swing and in settling, so thd and
startup run in setting 0 and setting 1, and loops in every setting. At
ss_m20C_1v08 setting 1 gives -41.12 dBc of distortion against -50.86 dBc in
setting 0, with 217 mV peak at the inner stage outputs, and every loop
holds at least 74.3 degrees of phase margin over the five settings.

The response of every setting at both signs of frequency is shown below
(``make bank-trial CORNER=tt_27C_1v20 PLOT=doc/band_settings.png``,
schematic, trim code 7). Each negative-frequency curve holds three nulls,
one for each stage's zero.

.. image:: band_settings.png

9. Real-number model
====================

model/ holds a SystemVerilog real-number model of the filter, one module
a stage with its zero, pole, hinv two-port and rppd bulk capacitance, the
phase switch and the tap mux with their on-resistance, and the source,
load and pad capacitances. It solves the coupled four-phase network with
the trapezoidal rule at a fixed 0.5 ns step. The model bench takes its
parameters at each corner from simulations of hinv, of the gates and of
every element of the core, extracted or schematic, made in the same run,
finds the trim code as the tester does, and compares the model's gain at
2 MHz at that code with the transistors. The model takes each stage's R at
the code from the code table of section 6 at the corner. The trim gates'
capacitance is not in the model, which accounts for most of the error at
code 15. Its figures in
the release run of the revision before the capacitor banks, on the
extracted core, are listed below.

==================== ============== ============== ============== ==========
Corner               Model          Transistors    Error          Limit
==================== ============== ============== ============== ==========
tt_27C_1v20          -1.978 dB      -1.921 dB      0.057 dB       0.5 dB
ss_m20C_1v08         -2.245 dB      -2.240 dB      0.005 dB       0.5 dB
ss_m20C_1v08_lowrc   -2.130 dB      -1.978 dB      0.152 dB       0.5 dB
ff_85C_1v32          -1.982 dB      -1.849 dB      0.134 dB       0.5 dB
==================== ============== ============== ============== ==========

The model's long records (model records run) are kept in
doc/model_records.rst: the response from 0.1 to 100 MHz at both signs of
frequency at every corner, and each tap read at the pads.

On the banked schematic in setting 0, the model bench gave an error of
0.0100 dB at tt_27C_1v20 (model -2.0166 dB, transistors -2.0266 dB) and
0.0934 dB at ss_m20C_1v08 (model -2.2630 dB, transistors -2.3564 dB). The
bench also prints the gain of both in each narrow setting at its band
centre, which no row judges. The error there was at most 0.188 dB at
tt_27C_1v20 (setting 4) and 0.351 dB at ss_m20C_1v08 (setting 1), as
doc/design_notes.rst, section 9, lists. On the extracted banked core
(sign-off run) the error in setting 0 is 0.071, 0.052, 0.178 and 0.225 dB
at the four corners (model_gain, at most 0.5 dB), and in the narrow
settings at most 1.06 dB, in setting 4 at the bcs corners (1.04 dB at
ff_85C_1v32, 1.06 dB at ss_m20C_1v08_lowrc).

The model's band input (band[2:0]) takes every setting's C1 and C2 of each
stage from the model bench at the corner: each bank's fixed part and the
groups that the band table enables, each unit simulated on its own, and
the capacitance to ground of the bank switches, on and off, at the gate
node, at C1's drive point and at C2's output. The stage stamps a setting's
difference to setting 0, so the figures above hold in setting 0 unchanged.
The switches' on-resistance is not in the model. Its lowest pole with its
group is near 25 MHz, in setting 1, whose band ends at 1.5 MHz. An unknown
band bit reads as 0, and the reserved codes 5 to 7 stop the simulation
with an error. model/corner_typical.sv, which the controller testbench
and the unit tests compile, is the run at tt_27C_1v20 on the banked
schematic (``make model-typical MODEL_VIEW=--schematic``), whose C1 and
C2 carry no wiring, so that its unit tests can hold them to the design
tables. Its C1 and C2 by setting are listed below.

===== ============= ============= ============= ============= ============= =============
BAND  C1, stage 1   C2, stage 1   C1, stage 2   C2, stage 2   C1, stage 3   C2, stage 3
===== ============= ============= ============= ============= ============= =============
0     1.224 pF      0.800 pF      2.681 pF      2.670 pF      5.805 pF      6.989 pF
1     8.194 pF      4.236 pF      5.959 pF      5.567 pF      4.568 pF      10.136 pF
2     4.097 pF      1.920 pF      2.980 pF      2.906 pF      2.284 pF      4.723 pF
3     2.048 pF      1.062 pF      1.489 pF      1.372 pF      1.142 pF      2.528 pF
4     1.025 pF      0.513 pF      0.744 pF      0.666 pF      0.571 pF      1.303 pF
===== ============= ============= ============= ============= ============= =============

The model's unit tests (``make model-test``, typical, trim code 7)
compare each narrow setting at its band centre with the nodal model of
design/nodal.py at the same C and switch capacitance. The figures below
are the gain runner's on the typical package at each setting's band centre
and at 2 MHz, with the nodal model's rejection beside them. These are
figures of the model without mismatch, not band rows.

===== ========== ============== ============== ============== ========== ==============
BAND  Centre     Gain, model    IRR, model     IRR, nodal     Tolerance  IRR at 2 MHz
===== ========== ============== ============== ============== ========== ==============
0     1.975 MHz  -2.016 dB      63.27 dB       63.28 dB       0.1 dB     49.30 dB
1     0.866 MHz  -2.269 dB      63.21 dB       63.21 dB       0.1 dB     29.39 dB
2     1.732 MHz  -1.919 dB      63.26 dB       63.26 dB       0.1 dB     49.04 dB
3     3.464 MHz  -2.400 dB      63.01 dB       63.01 dB       0.1 dB     46.99 dB
4     6.928 MHz  -2.764 dB      63.04 dB       63.02 dB       0.1 dB     16.84 dB
===== ========== ============== ============== ============== ========== ==============

The model's gain agrees with the nodal model within 0.0001 dB and 0.003
degrees in every setting, against a tolerance of 0.05 dB and 0.5 degrees.
Setting 4's band starts at 4 MHz, so 2 MHz lies outside it.

10. Controller
==============

ppf_ctrl is checked in Icarus by a self-checking testbench around the
model (tb/), which sends TRIM at every code, BAND from every setting to
every setting and its reserved codes, both PAGE frames, SET, STEP, CLEAR,
NOP and the reserved frames of the NOP space, partial frames cut by csn,
csn toggles and a reset in the middle of a frame, reads back sdo after
every frame and checks at the model's pads that swap reverses the phase
order and that each tap shows its own stage. It holds band_en at every
half clock to the band table, which it reads with its own reader, apart
from the generator of the controller's decode. A reset test holds rst_n
low with the other inputs unknown and then random, and checks every
output for unknown values and for its reset value, band_en included. The
block is placed and routed with the kit's stock OpenROAD flow (flow/,
doc/flow.rst). The figures of the sign-off run are listed below.

=============================== ============= ============= ==========
Figure                          Value         Limit         Status
=============================== ============= ============= ==========
Failed checks, testbench        0 of 3475     0             met
Unknown outputs, reset test     0 of 5200     0             met
Setup slack, slow and fast      28.632 ns     0 ns min      met
Hold slack, slow and fast       0.190 ns      0 ns min      met
Detailed-route violations       0             0             met
=============================== ============= ============= ==========

The slack is the worst over the slow and fast Liberty corners with a 5 %
derate and sclk at 10 MHz. The kit's KLayout DRC of the routed block
reports no error in its main and extra tables and nine errors of global
minimum density, which are checked at chip level (doc/flow.rst, section
4).

11. Layout
==========

The core is drawn by layout/core.py from the kit's PCells and covers
816.4 x 479.3 um (0.391 mm2, against 0.40 mm2). Each stage is a column.
The four phases of every inverter, resistor, trim segment and trim gate
are interleaved as A B C D D C B A with dummies at the row ends, and each
part of a capacitor bank, fixed or switched, is two units in a 2 x 4
common-centroid block with its group and shorting switches and their
drive beside it. The core run (``signoff run signoff/core.toml``) reports
no DRC error, an LVS match of 1,468 devices, 1,880 extracted devices
(against 2,400) and 20,360 fF of extracted wiring capacitance. The core
is shown below (doc/core_layout.rst gives the plan). The replica,
phase_switch and tap_mux are not drawn. ppf_ctrl is routed in a die of
150.24 x 150.36 um.

.. image:: core_layout.png

12. Not met
===========

The rows below are not met. Each stands in signoff/pending with its best
figure.

====================== ============== ============== ================================================
Row                    Limit          Best           Reason
====================== ============== ============== ================================================
irr                    35 dB min      17.69 dB       Three zeros of this form hold at most 18.9 dB
                                                     over the band even with a perfect trim. Out of
                                                     reach by analysis, with three recorded
                                                     attempts (doc/attempts/).
irr_mismatch           37 of 40       0 of 40        Every sample is held near 17.6 dB by the same
                                                     limit.
noise (stretch)        30 nV/rtHz     32.54 nV/rtHz  At ff_85C_1v32. The first stage's gain of 0.65
                                                     raises the noise of the stages behind it.
irr_typical (stretch)  40 dB min      17.71 dB       Same limit as irr.
====================== ============== ============== ================================================

The lock marks irr and irr_mismatch out of reach, so they may stand at a
release, where they give SIGNOFF OPEN on the filter. Every row of the
programmable IF band is met on the extracted core (section 8).
