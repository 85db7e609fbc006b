=====================================
The drawn core
=====================================

The three-stage core (spice/core.spice) with its resistor trim and its
capacitor banks is drawn by layout/core.py from the kit's PCells (library
SG13_dev: nmos, pmos, rppd, cmim, ptap1, ntap1 and via_stack) and signed
off alone in signoff/core.toml (kind analog, locked limits in
signoff/core.limits.toml). ``make layout`` writes build/core.gds with
$PYTHON_EXE in about 5 s, and ``make picture`` redraws
doc/core_layout.png from it with layout/picture.py (KLayout's LayoutView,
headless, the kit's layer colours).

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
* the bank shelves of C1 and C2 that did not find room beside the trim.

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
the table.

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
from the block's ptap, inside the 20 um of LU.b.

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

Each bank part, the fixed part or a group of a C1 or C2, is a block of two
rows of four cap_cmim units, A B C D under D C B A, whose tabs face one
channel between the rows. The upper row has its tabs on the other side of
each unit, so the two rows share the channel's tracks and their stubs
never meet. A phase's units come from part_units() in
design/bank_netlist.py, which also writes them into the stage netlists.

A group's switch block stands left of its units. Left to right it holds a
supply pin, the group switches A B C D, the shorting switches D C B A, the
enable pin and the group's drive: the enable inverter, the two NOR gates,
the two pmos-gate inverters and the two delay inverters of L 2 um, each an
nmos and a pmos PCell stacked. The nmos row lies under the channel and the
pmos row over it, so the Metal1 straps of a switch cross the channel and
reach their tracks by short stubs, and the drive's gates cross it in poly.
Four gate lines run under the nmos row (g, s, the enable and its inverse)
and six over the pmos row (gb, sb, the two NOR midpoints, gd and sd), with
the vss and vdd rails over their tap strips outside them. Switch gates run
out in poly to their lines, and the drive's outputs reach theirs by Metal2
jumpers, as in the trim's gate block. The switch sizes come from
design/bank_elements.csv through read_banks(), and the drive's sizes from
the stage netlists.

A shelf is a row of blocks that share one channel. From the bottom the
channel holds, for each phase, a vss track, the gate node, the group plate
and the other plate (C1's lagging drive point or C2's output), then one
enable track for each group of the shelf and a vdd track. The vss tracks
part the phases, so that a gate node does not couple to another phase's
nets, and the gate node lies next to a vss track rather than to its own
other plate, whose coupling would detune the stage's zero. The rails of a switch block reach the vss and vdd tracks by stubs,
and every track but the plates' ends on a trunk. The enable tracks end on
short band trunks, in two lanes of the gap left of the stage, which carry
the port labels band0 to band23. Bit 0 is stage 1 C1 group 0, followed by
its further groups, stage 1 C2, stage 2 C1 and so on to stage 3 C2.

Shelves stand first beside the trim, right of the resistor rows and the
gate block, where their channel lies beside resistor rows or gate-block
transistors only. There its tracks cross the column to the gap over no
track of the trim and no via stack. The other shelves stand over channel
2. A trial drawing of each stage's trim gives the places beside it, and
the script then searches the column widths for the least core area. It
places the largest units first, puts C1 blocks left of C2 blocks in a
shelf (their other plates share tracks and leave to opposite gaps), and
lets a block join a shelf where it adds at most 6 um to its height.

The wiring is the script's own. Sizes come from design/elements.csv,
design/trim_elements.csv and design/bank_elements.csv through
design/drawn.py, design/resistor_trim.py and design/bank_netlist.py, from
spice/hinv.spice, and for the trimb drivers and the bank drives from the
stage netlists, so new element values redraw without an edit of the wiring.

2. Figures
==========

The figures below come from the whole run of the core's configuration
(``signoff run signoff/core.toml -j 3``, SIGNOFF PASS), from its extracted
netlist and from its run folder, all on the layout of this revision.

========================== ===============================================
Area (lvs, core.area_um2)  391,285 um2, 816.4 x 479.3 um (0.391 mm2),
                           against a budget of 400,000 um2
Devices, extracted         1,880: 240 cap_cmim, 232 rppd, 704 nmos, 704
                           pmos (one a finger), against a budget of 2,400.
                           LVS: 1,468 devices and 46 ports match
Wiring (pex, "c")          20,360 fF in all, coupling included
DRC                        0 errors, the kit's KLayout deck
core_ripple                0.51 dB (tt_27C_1v20, code 5), 1.09 dB
                           (ss_m20C_1v08, code 0), 0.46 dB
                           (ss_m20C_1v08_lowrc, code 13), 0.82 dB
                           (ff_85C_1v32, code 13), against 2 dB
Faults                     stage2_c1_neighbour (schematic) and
                           layout_c1_neighbour (drawing), both caught by
                           lvs:core
Run times                  layout 5 s (``make layout``), DRC, LVS and
                           extraction 16 s each side by side, coreac 91 s
                           for the four corners, faults 13 s, the whole
                           run 105 s
========================== ===============================================

The coreac bench trims the core as the tester does, at the pads through
phase_switch and tap_mux (both schematic), and then sweeps it at its
corner with the pads off. The band lines are driven for setting 0.

The extracted devices are made up as follows (same run).

========================== ======== ====== ====== ======
Part                       cap_cmim rppd   nmos   pmos
========================== ======== ====== ====== ======
Inverters                                  96     96
Fixed R1 and R2                     48
Trim segments and gates             160    136    136
trimb drivers                              10     10
Trim dummies                        24     18     18
Bank fixed parts           48
Bank groups                192
Group switches                             132    132
Shorting switches                          96     96
Group drives                               216    216
Total                      240      232    704    704
========================== ======== ====== ====== ======

The wiring capacitance of each net, to every other net, is listed below
from the extracted netlist of the same run, for phase 0 and over the four
phases. The figures of the core before the banks, as this document gave
them for the layout of revision 56d2719, are given beside them.

=============================== ===================== =====================
Net                             With banks            Before banks
=============================== ===================== =====================
Gate nodes n, stage 1, 2, 3     354, 429, 421 fF      151, 187, 233 fF
(four phases)                   354 to 447 fF
Outputs y1, y2, y3              728, 721, 495 fF      202, 278, 221 fF
(four phases)                   419 to 870 fF
Inputs a                        307 fF (307 to 381)   63 fF
Group plates                    26 to 69 fF
Band lines band0 to band23      21 to 73 fF
=============================== ===================== =====================

The inputs and outputs carry the bottom plates of the 240 units (Metal5 to
the substrate) and their tracks in every shelf. A gate node couples most
to vss (173 to 195 fF at phase 0), through its tracks next to the vss
tracks of every shelf that it reaches, and to the neighbouring phase's
gate node (53 to 61 fF, trunks side by side in the gap and the trim
channels). In the first cut of the shelves the four gate node tracks lay
side by side in every channel, and a gate node coupled 148 fF (stage 1)
and 173 fF (stage 3) to its neighbour's. The vss tracks between the phases
brought that down.

3. The filter on the drawn core
===============================

signoff/hinvpolyphase.toml gives the core its layout, so every bench of
the filter simulates the extracted core, with the replica, phase_switch and
tap_mux from their schematics. On this layout the ac bench was run alone at
each corner (``signoff sim signoff/hinvpolyphase.toml ac --corner NAME -j
1``) and so was the codes bench (``signoff sim signoff/hinvpolyphase.toml
codes --corner NAME -j 1``), both with the band lines at setting 0. Their
rows are listed below. The whole run of the filter's configuration was not
made on this layout.

=================================== ========= ========= ========= =========
Row                                 tt 27 C   ss -20 C  ss -20 C  ff 85 C
                                    1.20 V    1.08 V    1.08 V    1.32 V
                                              wcs       bcs       bcs
=================================== ========= ========= ========= =========
TRIM code found by the search       5         0         13        13
ripple, 0.3 to 13 MHz               0.51 dB   1.09 dB   0.46 dB   0.82 dB
irr_2mhz, at the direct outputs     45.46 dB  47.94 dB  41.85 dB  40.53 dB
trim_codes, worst null error        0.62 %    0.92 %    1.06 %    0.78 %
irr, least over 0.3 to 13 MHz       17.71 dB  17.69 dB  17.75 dB  18.17 dB
=================================== ========= ========= ========= =========

Every row of the table but irr is met on this layout. irr is out of reach
for three stages of this form (doc/attempts/). Against the layout before
the banks (this document's previous figures, from the filter's whole run),
irr_2mhz fell by 0.6 to 2.1 dB and the least irr by 0.2 to 0.7 dB. The
ripple rose by up to 0.30 dB (ss_m20C_1v08) and fell by 0.03 dB at
tt_27C_1v20. The larger gate node wiring and the
switches' own capacitance are the likely cause. These runs do not separate
the two. Each ac run took about a minute and each codes run about a
minute and a half, up to three at a time on one thread each.
