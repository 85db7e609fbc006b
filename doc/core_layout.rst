=====================================
The drawn core
=====================================

The three-stage core (spice/core.spice) is drawn by layout/core.py from the
kit's PCells (library SG13_dev: nmos, pmos, rppd, cmim, ptap1, ntap1 and
via_stack) and signed off alone in signoff/core.toml (kind analog, locked
limits in signoff/core.limits.toml). ``make layout`` writes build/core.gds
with $PYTHON_EXE in under a second; ``make picture`` redraws
doc/core_layout.png from it with layout/picture.py (KLayout's LayoutView,
headless, the kit's layer colours).

.. image:: core_layout.png

1. Plan
=======

The stages stand side by side in signal order, each a column; the gaps
between the columns hold vertical Metal4 trunks. From the bottom up a column
holds:

* the inverters: an nmos and a pmos row between the vss rail (over a ptap
  strip) and the vdd rail (over an ntap strip in the n-well). Each device of
  hinv (8 fingers of 2.18 um and 6.53 um, L 0.5 um) is four 2-finger PCells
  (source, drain, source), placed dummy A B C D D C B A A B C D D C B A dummy.
  A poly block joins the four fingers of an nmos and pmos pair and carries
  the gate contact; a Metal1 strap joins the two drains.
* channel 1, the R1 row (heads down) and the R2 row (heads up), channel 2.
  Each rppd is two PCell halves in series with an odd bend count, so both
  heads of a half sit at its one end; a row holds the eight halves of an
  element as A B C D D C B A with a dummy at each end.
* the C1 block, channel 3, the C2 block, channel 4. Each cap_cmim is two
  equal units; a block is 2 x 4 units in rows A B C D and D C B A. A unit's
  bottom plate (Metal5) and top plate (TopMetal1, through TopVia1 to a
  Metal5 island) come down by via stacks beside the unit, on the side of
  its channel. Top plates sit on the gate nodes.

A channel holds horizontal Metal3 tracks, the lower ones for the row below
and the upper ones for the row above; every pin reaches its track by a
straight Metal2 stub, and every track ends on its trunk. The gap right of a
stage holds its outputs twice, once where that stage's tracks reach them
and once where the next stage's tracks do, so that the two stages' tracks
never meet in a gap; Metal3 jumpers across the inverter rows join the two
copies. Dummy resistors have both heads on a vss track; dummy transistors
have every terminal on their rail, so LVS drops them as shorted.

The wiring is the script's own. Sizes come from design/elements.csv through
design/drawn.py (``pieces``: halves and units) and from spice/hinv.spice,
so new element values redraw without an edit of the wiring (tried with every
resistor 1.4 times and every capacitor 0.75 times the table: drc, lvs and
core_ripple passed, the largest halves at b = 5). The stage netlists carry
the same pieces with the PCells' own sizes; design/drawn.py adds the halves
and units up against the table (design/tests).

2. Figures
==========

From ``signoff run signoff/core.toml`` (SIGNOFF PASS):

========================== ===============================================
Area (lvs, core.area_um2)  170,779 um2, 481.0 x 355.5 um (0.171 mm2)
Devices                    48 cap_cmim units, 48 rppd halves and 12
                           dummies, 54 nmos and 54 pmos 2-finger PCells
                           (6 of each dummies); LVS: 120 devices and 18
                           ports match
Wiring (pex, "c")          3899 fF in all, coupling included
core_ripple (coreac)       0.64 dB at tt_27C_1v20, 0.34 at ss_m20C_1v08,
                           0.33 at ss_m20C_1v08_lowrc, 0.59 at ff_85C_1v32
                           (at most 2 dB)
Faults                     stage2_c1_neighbour (schematic) and
                           layout_c1_neighbour (drawing), both caught by
                           lvs:core
Run times                  extraction 2 s (``signoff extract``), DRC 7 s,
                           the whole core.toml run 11 to 14 s
========================== ===============================================

The wiring capacitance of each net of phase 0, to every other net, is
listed below, from the netlist that ``signoff run signoff/core.toml``
extracted.

=============================== ==========================================
Gate nodes n, stage 1, 2, 3     116, 157, 216 fF a phase (15 fF estimated)
Outputs y1, y2, y3              180, 266, 217 fF a phase (40 fF estimated)
Inputs a                        51 fF a phase
=============================== ==========================================

The largest parts are the Metal3 tracks of neighbouring phases in the
channels and the trunks that run the column's height. Wider pitches (1.0
um tracks, 2.0 um trunks) took only 13 % off the total and grew the core to
0.192 mm2, so the pitches stay at 0.7 and 1.2 um.

3. The filter on the drawn core
===============================

signoff/hinvpolyphase.toml gives the core its layout, so its benches
simulate the extracted core. The README's results table and the design
notes (sections 6 to 8) give the figures of that run beside the
schematic's, the mismatch spread and the crossings.
