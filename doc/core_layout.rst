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
Area (lvs, core.area_um2)  170,517 um2, 480.56 x 355.23 um (0.171 mm2)
Devices                    48 cap_cmim units, 48 rppd halves and 12
                           dummies, 72 nmos and 72 pmos 2-finger PCells
                           (12 of each dummies); LVS: 120 devices and 18
                           ports match
Wiring (pex, "c")          3898 fF in all, coupling included
core_ripple (coreac)       0.65 dB at tt_27C_1v20, 0.31 at ss_m20C_1v08,
                           0.32 at ss_m20C_1v08_lowrc, 0.60 at ff_85C_1v32
                           (at most 2 dB); on the schematic core 0.75, 0.27,
                           0.18 and 0.70
Faults                     stage2_c1_neighbour (schematic) and
                           layout_c1_neighbour (drawing), both caught by
                           lvs:core
Run times                  extraction 2 s (``signoff extract``), DRC 7 s,
                           the whole core.toml run 11 to 14 s
========================== ===============================================

The wiring capacitance of each net, to every other net, from
build/extracted/core.spice:

=============================== ==========================================
Gate nodes n, stage 1, 2, 3     129, 170, 235 fF a phase (15 fF estimated)
Outputs y1, y2, y3              193, 284, 237 fF a phase (40 fF estimated)
Inputs a                        52 fF a phase
=============================== ==========================================

The largest parts are the Metal3 tracks of neighbouring phases in the
channels and the trunks that run the column's height. Wider pitches (1.0
um tracks, 2.0 um trunks) took only 13 % off the total and grew the core to
0.192 mm2, so the pitches stay at 0.7 and 1.2 um.

3. The filter on the drawn core
===============================

signoff/hinvpolyphase.toml gives the core its layout, so its benches
simulate the extracted core. ``signoff run signoff/hinvpolyphase.toml``
(SIGNOFF OPEN, 2 min 43 s) gave on it: ripple 0.48 dB worst (tt_27C_1v20;
0.39 to 0.48 over the corners), irr 17.0 dB at every corner as on the
schematic, irr_mismatch 0 of 40, function_tt 45.4 dB (46.0 dB on the
schematic), function 26.3 dB at ss_m20C_1v08, supply_current 4.81 mA, thd
-49.9 dBc, pad_irr_error 0 dB, startup 0.99 us, and the stretch row noise
32.5 nV/rtHz at ff_85C_1v32.
bench/loops.py finds one inverter loop of 13 in the flat extracted netlist
and stops until it learns to break loops there (signoff/pending).

The schematic filter after the split (``--schematic``): ac ripple 0.58 dB
at tt_27C_1v20 and 0.30 dB at ss_m20C_1v08 against the README's 0.57 dB,
irr 17.0 dB at both. Idle current 4.81 mA against 4.86 mA: the inverter
bench gives 0.370 mA a hinv at eight fingers of 2.18 um against 0.374 mA
at six of 2.9 um, with gm 5.03 against 5.05 mS and the trip point at
0.540 against 0.537 V.
