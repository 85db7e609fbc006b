=====================================
The drawn core
=====================================

The three-stage core (spice/core.spice) with its resistor trim is drawn by
layout/core.py from the kit's PCells (library SG13_dev: nmos, pmos, rppd,
cmim, ptap1, ntap1 and via_stack) and signed off alone in signoff/core.toml
(kind analog, locked limits in signoff/core.limits.toml). ``make layout``
writes build/core.gds with $PYTHON_EXE in about 2 s, and ``make
picture`` redraws doc/core_layout.png from it with layout/picture.py
(KLayout's LayoutView, headless, the kit's layer colours).

.. image:: core_layout.png

1. Plan
=======

The stages stand side by side in signal order, each a column, and the gaps
between the columns hold vertical Metal4 trunks. From the bottom up a column
holds:

* the inverters: an nmos and a pmos row between the vss rail (over a ptap
  strip) and the vdd rail (over an ntap strip in the n-well). Each device of
  hinv (8 fingers of 2.18 um and 6.53 um, L 0.5 um) is four 2-finger PCells
  (source, drain, source), placed dummy A B C D D C B A A B C D D C B A dummy.
  A poly block joins the four fingers of an nmos and pmos pair and carries
  the gate contact, and a Metal1 strap joins the two drains.
* channel 1, the R1 fixed row (heads down), the R1 trim row (heads up) and
  the R1 trim channel.
* the gate block of the trim.
* the R2 trim channel, the R2 trim row (heads down), the R2 fixed row (heads
  up) and channel 2.
* the C1 block, channel 3, the C2 block and channel 4. Each cap_cmim is two
  equal units, and a block is 2 x 4 units in rows A B C D and D C B A. A
  unit's bottom plate (Metal5) and top plate (TopMetal1, through TopVia1 to
  a Metal5 island) come down by via stacks beside the unit, on the side of
  its channel. Top plates sit on the gate nodes.

Each fixed rppd is two PCell halves in series with an odd bend count, so
both heads of a half sit at its one end, and a fixed row holds the eight
halves of an element as A B C D D C B A with a dummy at each end. The second
halves end on the first trim node of the chain.

A trim segment is two rppd pieces, halves in series or doubles in parallel,
as design/trim_elements.csv gives them. A trim row holds one chain of the
stage, from the highest bit next to the gap that holds the gate node trunks
to bit 0. Each segment is drawn as its far pieces A B C D followed by its
near pieces D C B A, so that the node between two segments joins
neighbouring pieces and the gate node's pieces sit next to their trunks. A
dummy rppd ends each row. Every piece is drawn from its own phase's row of
the table. This was tried on a scratch copy with phase 90's top segment
halved in every chain by the element design program (python3
design/wide.py), and drc and lvs passed.

The gate block holds, from the bottom, the vss rail over a ptap strip, the
trimb lines (Metal1), the nmos row, a gap of 2.4 um, the pmos row, the trim
lines (Metal1) and the vdd rail over an ntap strip. A transmission gate is
one nmos and one pmos PCell with the fingers of the table, stacked so that
Metal1 straps through the gap join their sources and drains. The gates'
poly runs outwards to the line of their bit. Left to right the rows hold a
dummy, the gates by bit from the highest bit (an r1 group, then an r2 group,
phases A B C D and D C B A in turn), the trimb drivers and a dummy. The r1
gates take their pins down to the R1 trim channel and the r2 gates up to the
R2 trim channel. The drivers and dummies reach the rails and the trimb lines
by Metal2 jumpers, and dummy transistors have every terminal on their rail.
The rails and the trim lines run into the gap on the left, to the vss, vdd
and trim trunks. The tallest nmos (stage 1, 15.76 um fingers) ends 17.6 um
from the block's ptap, inside the 20 um of LU.b, so taller gates will need a
second tap row.

A channel holds horizontal Metal3 tracks, the lower ones for the row below
and the upper ones for the row above. Every pin reaches its track by a
straight Metal2 stub, and every track that leaves the column ends on its
trunk. In a trim channel, nodes whose spans never meet share a track. Each
phase has one track for the gate node, one for the nodes of even bits, one
for the nodes of odd bits and, on the resistor side, one for the midpoints
of series segments. The script stops with an error when two nets on one
track would meet. A trim node is reached on both sides of its trim channel,
and the first node of a chain also in channel 1 or 2. A Metal4 tie inside
the column joins its tracks, placed where it lengthens no shared track.

The gap right of a stage holds its outputs twice, once where that stage's
tracks reach them and once where the next stage's tracks do, so that the two
stages' tracks never meet in a gap. Metal3 jumpers across the inverter rows
join the two copies. The trim trunks of every gap stand on a bus of four
Metal3 lines that crosses the core over the inverter rows, and the trunks in
the leftmost gap carry the port labels trim0 to trim3. The gap left of each
stage also holds a vdd trunk from the inverters' vdd rail to the gate
block's. Dummy resistors
have both heads on a vss track.

The wiring is the script's own. Sizes come from design/elements.csv and
design/trim_elements.csv through design/drawn.py and design/resistor_trim.py,
from spice/hinv.spice, and for the trimb drivers from the stage netlists, so
new element values redraw without an edit of the wiring.

2. Figures
==========

The figures below come from the whole run of the core's configuration
(``signoff run signoff/core.toml``, SIGNOFF PASS), from its extracted
netlist and from its run folder, all on the layout of this revision.

========================== ===============================================
Area (lvs, core.area_um2)  216,888 um2, 494.4 x 439.1 um (0.217 mm2)
Devices, extracted         800: 48 cap_cmim, 232 rppd, 260 nmos, 260 pmos
                           (one a finger); LVS: 460 devices and 22 ports
                           match
Wiring (pex, "c")          6,733 fF in all, coupling included
DRC                        0 errors, the kit's deck on one thread
core_ripple                0.54 dB (tt_27C_1v20, code 7), 0.79 dB
                           (ss_m20C_1v08, code 0), 0.26 dB
                           (ss_m20C_1v08_lowrc, code 15), 0.81 dB
                           (ff_85C_1v32, code 15), against 2 dB
Faults                     stage2_c1_neighbour (schematic) and
                           layout_c1_neighbour (drawing), both caught by
                           lvs:core
Run times                  layout 2 s (``make layout``), DRC 10 s, LVS and
                           extraction 5 s, coreac 19 s for the four
                           corners, faults 7 s
========================== ===============================================

The coreac bench trims the core as the tester does, at the pads through
phase_switch and tap_mux (both schematic), and then sweeps it at its
corner with the pads off.

The extracted devices are made up as follows.

========================== ======== ====== ====== ======
Part                       cap_cmim rppd   nmos   pmos
========================== ======== ====== ====== ======
Fixed elements, inverters  48       48     96     96
Trim segments and gates             160    136    136
trimb drivers                              10     10
Dummies                             24     18     18
========================== ======== ====== ====== ======

The wiring capacitance of each net of phase 0, to every other net, is listed
below from the extracted netlist. The figures of the core before the trim
(the same extraction on the layout of revision c1c68a7) are given beside
them.

=============================== ===================== =====================
Net                             With trim             Before trim
=============================== ===================== =====================
Gate nodes n, stage 1, 2, 3     151, 187, 233 fF      116, 157, 216 fF
Outputs y1, y2, y3              202, 278, 221 fF      180, 266, 217 fF
Inputs a                        63 fF                 51 fF
Trim nodes next to n, r1        21, 18, 16 fF
Trim nodes next to n, r2        36, 16, 13 fF
Other trim nodes                15 to 46 fF
=============================== ===================== =====================

The largest parts are still the coupling of a gate node to the neighbouring
phase's gate node (trunks and tracks side by side) and to vss. The trunks now
run through the trim rows as well, so they are longer: the core grew from
355 to 439 um in height. A trim node couples mostly to its neighbours on the
shared tracks.

3. The filter on the drawn core
===============================

signoff/hinvpolyphase.toml gives the core its layout, so every bench of
the filter simulates the extracted core, with the replica, phase_switch and
tap_mux from their schematics. The filter's figures on this layout are
given at every corner in the datasheet (section 4) and in the README's
results table. The main rows of the sign-off run of the filter on this
layout (``signoff run signoff/hinvpolyphase.toml``, in CI on a clean clone)
are listed below.

=================================== ========= ========= ========= =========
Row                                 tt 27 C   ss -20 C  ss -20 C  ff 85 C
                                    1.20 V    1.08 V    1.08 V    1.32 V
                                              wcs       bcs       bcs
=================================== ========= ========= ========= =========
TRIM code found by the search       7         0         15        15
ripple, 0.3 to 13 MHz               0.54 dB   0.79 dB   0.26 dB   0.81 dB
irr_2mhz, at the direct outputs     46.08 dB  48.74 dB  43.96 dB  42.27 dB
function, at the pads               45.76 dB  49.14 dB  43.90 dB  42.08 dB
trim_codes, worst null error        0.65 %    0.94 %    1.12 %    1.07 %
phase_margin, least of 13 loops     84.1 deg  82.2 deg  85.8 deg  87.8 deg
irr, least over 0.3 to 13 MHz       18.31 dB  18.25 dB  18.40 dB  18.38 dB
=================================== ========= ========= ========= =========

Every row of the table but irr is met on this layout. irr is out of reach
for three stages of this form (doc/attempts/).
