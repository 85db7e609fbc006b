=====================================
hinvpolyphase design review
=====================================

1. Findings
===========

The architecture was reviewed before design work against the
specification and the locked limits. Each finding below gives the case
that failed, its severity, the fix (or the reason for none) and the test
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Zeros placed for the whole band hold only 25.6 to 27.6 dB image
       rejection at 2 MHz at the RC extremes, against 35 dB at every
       corner.
     - serious
     - None in this design. function_tt holds 35 dB at typical, and
       function stays at 35 dB at every corner and is listed as pending
       (see L2). The clustered-zero design is not taken, because it drops
       the least rejection over the band from 17.0 to 8.5 dB. The trim of
       C1 and C2 by capacitor banks is the way to the row.
     - top at all four corners; design program test of the rejection at
       2 MHz at RC factors 0.804, 1.0 and 1.224.
   * - R2
     - At ss_m20C_1v08 a minimum-length inverter runs in weak inversion,
       and holding its gm would need 6.3 mA at typical.
     - serious
     - hinv characterised at every corner before the elements were
       fixed; L = 0.5 um; R0 = 30 kohm; typical current budgeted from
       the measured ratio.
     - inverter bench at all four corners (design notes, section 1);
       idle at typical.
   * - R3
     - A design refined at typical alone keeps 2.1 to 3.1 dB ripple at
       ss_m20C_1v08.
     - serious
     - Pole positions refined on the nodal model at all four corners at
       once, each time constant still split equally.
     - design program test of the predicted worst-corner ripple; ac at
       all four corners.
   * - R4
     - A model made of isolated stages is 0.8 to 1.7 dB off the
       transistors at 2 MHz.
     - serious
     - The model solves the coupled four-phase network.
     - model at all four corners (gain_error_db 0.012 to 0.021 dB); the
       model's unit tests (tests/test_model.py), which hold it to the
       nodal model of the coupled network.
   * - R5
     - Minimum-length gates are off at mid-rail at ss_m20C_1v08 with
       body effect.
     - serious
     - Gates of L = 0.5 um sized at ss_m20C_1v08 with body effect, 150
       ohm change budget over vcm plus or minus 250 mV.
     - gates bench at ss_m20C_1v08 and ff_85C_1v32 (design notes,
       section 2); thd at both slow corners.
   * - R6
     - The default adc_bridge window turns one sclk edge into two
       posedges in Icarus.
     - serious
     - in_low = in_high = vdd/2; output bridge 0 to vdd with 2 ns edges;
       sdo read back after every frame.
     - readback check in top at all four corners; ctrl_seq at
       tt_27C_1v20 and ss_m20C_1v08.
   * - R7
     - The irr rows miss without a fault, and a stage patch never reaches
       an extracted core.
     - serious
     - Each fault is bound to a row that passes on the clean copy.
     - faults check: the tap-cross fault against function_tt; the C1 fault
       of stage 2 and the layout slip against LVS of core (core.toml); the
       hinv width slip against model_gain; the STEP wrap against
       logic_bench.
   * - R8
     - 150 mV at the source leaves 0.90 to 0.97 of it at the pin, and the
       differential output cancels HD2.
     - serious
     - The source is scaled from an AC run so that each pin carries 150
       mV peak, and the bench fails below 148 mV; the figure is the worst
       single-ended THD, the differential one printed beside it.
     - thd at both slow corners; measurement tests with HD2-only and
       HD3-only signals.
   * - R9
     - wcs passives at 85 C (RC 1.224) lie outside the corner set, and
       the 15.9 MHz edge maps to 12.99 MHz there.
     - serious
     - Design band 0.24 to 16.0 MHz; wcs passives at 85 C join the
       crossings run.
     - design program test of the band edges at RC 1.224; crossings run
       on the extracted core (design notes, section 8).
   * - m1
     - No power-on reset.
     - minor
     - rst_n is held low through the supply ramp in top; the datasheet
       requires it (section 3).
     - top; logic reset test; datasheet.
   * - m2
     - The slowest pole settles in about 0.74 us at ss_m20C_1v08.
     - minor
     - Measurement windows start 4 us after each command that moves the
       filter (SET, CLEAR, TRIM), and 1 us after STEP, which moves only
       the tap on the pads.
     - top frames (bench/top_frames.csv).
   * - m3
     - .noise with one phase source refers noise to a single-phase gain.
     - minor
     - Output noise is referred with the positive-sequence gain from an
       AC run.
     - noise; measurement tests.
   * - m4
     - The pads could be compared with a negative-frequency image that
       is not the true image.
     - minor
     - The direct image is taken from both signs with swap off.
     - pads.
   * - m5
     - The other neighbour for C1 gives -45 dB at 2 MHz.
     - minor
     - C1 of phase k from drive point k + 90.
     - ac at both signs; the planted fault.
   * - m6
     - Some stage orders put 241 mV peak on an internal node.
     - minor
     - High pair first; swing budget 250 mV.
     - thd, which prints the largest peak at the stage 1 and stage 2
       outputs (inner_peak_mv) beside the THD.
   * - m7
     - The lowest gm ro is at ff_85C_1v32.
     - minor
     - The model takes ro at every corner.
     - inverter bench; model at all four corners.
   * - m8
     - Extraction of many MIM units is slow and the layout fault repeats
       it.
     - minor
     - At most 300 cap_cmim units in the core.
     - the drawn core holds 48 units; its core.toml run, faults
       included, takes under 20 s.
   * - m9
     - ff at -20 C and 1.32 V with bcs passives has the widest loop
       bandwidth.
     - minor
     - Joins the crossings run for phase margin.
     - crossings run on the extracted core (design notes, section 8).
   * - m10
     - The loops need a break point without an ideal element in a block.
     - minor
     - Planned with .probe. ngspice 45 places .probe sources on top-level
       instances only, so the loops bench breaks each gate in a copy of
       the cells netlist in its run folder.
     - loops at all four corners.
   * - m11
     - rst_n must clear the bit counter and the sdo register.
     - minor
     - It does; sdo is low while csn is high.
     - ctrl_seq and top readback; logic, whose testbench resets in the
       middle of a frame and whose reset test checks every output.
   * - m12
     - One sclk period must serve the flow and the benches.
     - minor
     - 100 ns in both.
     - top frames; flow (sclk 100 ns in flow/constraint.sdc).
   * - m13
     - function_tt has about 5 % RC margin at 2 MHz.
     - minor
     - Element values include rppd head and contact resistance.
     - design program test holding spice/ to its table; top at
       tt_27C_1v20.

2. Review of the first landing
==============================

The first whole-circuit landing was read as a design review, with each
bench run at one corner. Its findings, and those of the review of the
plan for the drawn core, are listed below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - top read only tap 3 at the pads, so sel2 never rose, and a tap
       tied off passed top and pads unchanged.
     - serious
     - top steps the mux through taps 1, 2 and 3 with swap 0 and 1, 4 us
       after each command that moves the filter and 1 us after STEP, and
       prints ``irr_db = failed`` unless every tap's pad reading agrees
       with its own stage output in amplitude and image rejection, and
       that the pads carry nothing after CLEAR; pads loops over the three
       taps.
     - top and pads at all four corners; the planted tap-cross fault,
       first against function_tt and now against controller_pins (T5).
   * - L2
     - The review of the plan had set function to 20 dB before anything
       was built, which a review may not do.
     - serious
     - function is back at 35 dB at every corner. It is met at typical
       and missed at the RC extremes, and is listed in signoff/pending.
     - top at all four corners.
   * - P1
     - With the core drawn, the C1 fault edits a schematic that the
       benches no longer simulate, so it would not be caught.
     - serious
     - The C1 fault is bound to LVS of core in signoff/core.toml.
     - faults check of signoff/core.toml.
   * - P2
     - A tap check that exits non-zero is counted as an error, which can
       never catch a fault.
     - serious
     - A tap or readback that disagrees prints ``irr_db = failed`` and
       the post script exits 0; only a broken simulation or a missing
       file exits non-zero.
     - the tap-cross fault; tests/test_measure.py and
       tests/test_frames.py.
   * - P3
     - The loops bench found the inverters as hinv instances, which the
       flat extracted core does not have.
     - serious
     - bench/loops.py finds each loop by its inverter's input net, moves
       the gate of every finger on it to the break node, and fails
       unless each loop holds the finger count of hinv.
     - phase_margin at all four corners on the extracted core;
       tests/test_loops.py with tests/cases/loops_extracted_core.spice.
   * - P4
     - A better element design found after drawing would force a
       redraw, and a refinement over the CI corners alone misses RC
       1.224.
     - serious
     - Attempt 2 was made on the schematic before drawing and judged
       over RC 0.804 to 1.224; the element values were then frozen.
     - doc/attempts/irr_attempt2.rst; the crossings run.

The minor findings of the landing review are listed below with their
repairs.

.. list-table::
   :header-rows: 1
   :widths: 40 32 28

   * - Finding
     - Repair or reason for none
     - Covered by
   * - Every run log reports the redefinition of hinv, because the
       replica's and the core's schematics both bring spice/hinv.spice.
     - None needed. Both come from one file, and the extracted core
       carries no hinv.
     - none
   * - The THD window of 4 to 6 us starts while out0 still drifts.
     - The run lasts 12 us and the window is 10 to 12 us. The bench prints
       the drift over the window (drift_mv, 0.0001 mV at ss_m20C_1v08).
     - thd at both slow corners; the drift test in tests/test_measure.py.
   * - The startup figure falls inside the 1 us supply ramp.
     - startup also prints the settling after a 10 ns ramp
       (settle_fast_us, 0.04 to 0.08 us), which shows the self-biased
       loops themselves.
     - startup at all four corners.
   * - With tap 0 the pads float between 0.04 and 0.57 V.
     - The pads are disconnected in normal operation by design, and their
       DC level is not driven. top checks after CLEAR that they carry at
       most -20 dB of the output at 2 MHz (-152 dB at tt_27C_1v20).
     - top at all four corners; tests/test_measure.py.
   * - Neither top nor pads held the pad amplitude to the direct output.
     - top holds each tap's pad amplitude to its own stage output within
       0.05 dB, beside the image rejection within 0.3 dB.
     - top at all four corners; tests/test_measure.py.
   * - The y1 and y2 nets to tap_mux carry no estimated wire load.
     - 50 fF on y1 and 35 fF on y2 (kit cparasitic, 450 and 300 um of
       Metal3) in spice/hinvpolyphase.spice.
     - every bench of hinvpolyphase.toml.
   * - The gates bench sweeps only the straight paths.
     - It sweeps the crossed paths of phase_switch with swap high too.
     - gates at ss_m20C_1v08 and ff_85C_1v32, and the crossings.


3. Review of the capacitor-bank plan
====================================

The plan of the per-die trim and the programmable IF band was reviewed
before its design work, by hand calculation and the nodal model of the
four-phase network. The trim and the capacitor banks are built: the
element design, the BAND register, the banked stages in the drawn core and
the benches of the narrow settings. Each finding names its test or run
below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - Off capacitor groups held at a quiet node load the filter and
       raise the ripple of setting 0 from 0.44 to 4.1 dB at
       ss_m20C_1v08.
     - serious
     - An off group is shorted, its switch-side plate held at its other
       plate's node by a shorting transmission gate, and both states of
       every switch enter the nodal model per setting. Setting 0 predicts
       1.07 dB of ripple at ss_m20C_1v08 (0.74 dB before the banks) and the
       schematic trial gave 0.80 dB there.
     - design/tests/test_bands.py (ripple of every setting at every corner
       with both switch states, DC path of every node in every setting);
       rows ripple (setting 0) and band1_ripple to band4_ripple on the
       extracted banked core at every corner.
   * - B2
     - Neither trim form fits stage 1: series segments would put about
       15 pF of gates on its gate nodes, parallel branches about
       65 Mohm of rppd.
     - serious
     - Stage 1 follows TRIM[3:2] at the centre of each group of four
       codes (steps of 10 to 14 %, within 6 % of the fine code), stages 2
       and 3 take the whole code. Each gate is sized at ss_m20C_1v08 to
       0.15 of its own segment, so the trim gates hold 1.2, 2.1 and
       0.9 pF on a gate node of stages 1, 2 and 3 at worst (ff_85C_1v32).
       The zeros are placed for each stage's own residual after the
       search.
     - design/tests/test_trim.py (coverage and largest step of every
       stage, gates on every gate node at every corner and code, gate
       share of its segment); ripple, core_ripple and function at every
       corner.
   * - B3
     - Trimmed stages landed before the redraw fail LVS of the old
       drawing, and moving the core back to its schematic would put
       rows met on the extracted core into pending.
     - serious
     - The trimmed stages land with the redrawn core; trial designs ran
       on the schematic in scratch copies.
     - signoff/core.toml (drc, lvs, pex, core_ripple) and
       signoff/hinvpolyphase.toml on every landing.
   * - B4
     - The searches and the larger core could take CI past its time.
     - serious
     - Every search is one-frequency AC points inside one deck
       (bench/trim_search.inc, 17 points, each point's plot freed once
       read); top searches with AC before its transient and writes the
       code through the controller; the banked core holds 1,880 extracted
       devices against 2,400.
     - CI's own time on a clean clone, recorded in the README: 1,379 s
       with the banks (commit c151757), within the 30 minutes, after
       3,169 s in the first run with them; 3,072 s (commit edfbfe7) on a
       machine of slower cores, open as ci_time (design notes, section 15).

The minor findings of this review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 32 28

   * - Finding
     - Repair or reason for none
     - Covered by
   * - The middle zero sat at 1.975 MHz, off the 2 MHz trim tone.
     - The wide design places the middle zero at 2.000 MHz exactly.
     - design/tests/test_trim.py (wide check).
   * - A part is trimmed at 1.20 V and runs from 1.08 to 1.32 V.
     - Every search runs at 27 C and 1.20 V with the corner's process
       and passives, every measurement at the corner's own supply and
       temperature. The element design predicts the drift after the
       trim (gates and rppd) at every corner.
     - every bench that prints trim_code; design/tests/test_trim.py
       (2 MHz rejection after the search at least 40 dB at every corner,
       the crossing and RC 0.804 to 1.224).
   * - A stuck lowest trim bit in one phase leaves 35 dB met, and a
       schematic patch of a drawn block is never simulated.
     - The trim fault is a slip in the element program that the
       netlists and the drawing both follow. Half of one phase's top
       segment read 43.5 dB at ss_m20C_1v08_lowrc on the schematic, still
       above 35 dB, so the planted slip doubles phase 90's whole R1 trim
       chain (24.7 dB at that corner).
     - tests/faults/trim_segment_phase.patch, bound to irr_2mhz (24.8 dB
       at 2 MHz at ss_m20C_1v08_lowrc on the ac bench).
   * - The least capacitance puts 261 mV peak on y2 against the 250 mV
       swing budget.
     - The poles of every narrow setting are refined with the swing held.
       The nodal model predicts at most 219 mV peak on any gate node or
       stage output in the narrow settings and 178 mV in setting 0, with
       159.6 pF of cap_cmim against 210 pF.
     - design/tests/test_bands.py (swing and cap_cmim); thd runs setting
       0 and setting 1, the largest swing, and prints inner_peak_mv of
       each at every corner.
   * - No bench checks every trim code on the transistors. The benches
       measure the code their search keeps (0, 7 or 15 at the corners),
       and the search readings of all 16 codes are printed and plotted
       but not judged, so a trim bit swapped or stuck in one stage that
       the schematic and the drawing both follow would pass codes 0, 7
       and 15 unseen.
     - The codes bench finds the three image nulls at every code and
       holds their frequencies to the code table (T1 below).
     - Row trim_codes at every corner; tests/faults/trim_bit_swap.patch.
   * - After a BAND change, readings must wait for the slowest pole.
     - TRIM and the 24 group enables sit in flops like sel. Each group's
       local drive in the banked stages breaks its group switch before its
       shorting switch makes and the other way round. The datasheet gives
       the wait after a BAND write (ten time constants, 8 us covers every
       setting).
     - logic_bench (TRIM and band_en against the band table after every
       frame, read by the testbench's own reader); make bank-trial
       SWITCHING=1 at ss_m20C_1v08 (no overlap, gaps of 0.98 and 0.66 ns);
       band_function, where top reads BAND 2 at the pads 12 us after its
       write, at every corner.
   * - The datasheet called the banks absent and stated ripple and the
       pads' agreement without tap or frequency.
     - Sections 1 and 2 state the banks and band0 to band23, sections 4
       and 5 tap 0 and 2 MHz.
     - doc/datasheet.rst, no run.

4. Review of the trim landing
=============================

The trim landing was read again after it landed: the trimmed stage
netlists, the trim search, the controller's TRIM register, signoff/ and the
pending list, with the top transient at ss_m20C_1v08 plotted from its run
folder. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - Only the code that a search keeps is measured (0, 7 or 15), so a
       bit swapped in one stage's chain that the netlists and the drawing
       both follow passes.
     - serious
     - The codes bench steps all 16 codes at the corner's supply and
       temperature, finds the three image nulls at the direct outputs
       and holds each null's frequency, relative to the reset code, to
       the code table (design/trim_codes.csv) within 1.4 %, half a step
       of stages 2 and 3. The gate line of every segment comes from one
       function of the element program (resistor_trim.gate_line), which
       the netlists and the drawing both read.
     - Row trim_codes at every corner; tests/faults/trim_bit_swap.patch
       (stage 2's bits 1 and 2 on each other's lines, 6.99 % at
       tt_27C_1v20 against 1.4 %).
   * - T2
     - signoff/pending held a 'tool:' row for the verdict of a release
       with rows out of reach, which is the verdict that the sign-off
       command documents.
     - minor
     - The row is removed. The README states the verdicts.
     - signoff/pending.
   * - T3
     - The trim range has no step to spare: three corners pick code 0 or
       15, and at ss_m20C_1v08_lowrc and ff_85C_1v32 the reading still
       rises at code 15.
     - moderate
     - No wider range is needed. The element design holds every narrow
       setting at 42.06 dB or more at the code that the search finds at
       every corner, the hot crossing and RC factors of 0.804 to 1.224, and
       at 43.46 dB or more at the corners that pick code 0 or 15.
     - design/tests/test_bands.py (40 dB over every narrow band after the
       search).
   * - T4
     - The trim slip of the element program reran the top transient at
       four corners, and the faults took 771 s of 1381 s of CI.
     - moderate
     - Every fault is bound to the shortest row that catches it with a
       figure. The trim slip fails the new AC row irr_2mhz (24.8 dB at
       2 MHz at ss_m20C_1v08_lowrc against 35 dB).
     - The faults check of CI; CI's time in the README.
   * - T5
     - The tap cross was caught only because top printed its figure as
       failed.
     - moderate
     - top prints tap_irr_error_db, the worst of the three taps' image
       rejection at the pads against their own stage outputs, and the
       row tap_error_tt holds it to 2 dB at typical. The crossing lies in
       the controller's output bridge, which ctrl_seq runs alone on the
       same frames, so the fault is bound there to controller_pins, the
       count of the controller's lines that miss the frames sent (10
       under the fault at tt_27C_1v20, in seconds, against nine minutes
       of top transient).
     - tests/faults/tap_cross.patch, bound to controller_pins.
   * - T6
     - doc/core_layout.rst said that core_ripple and the filter's figures
       were not run on the trimmed layout.
     - minor
     - Sections 2 and 3 give the figures of the sign-off run.
     - doc/core_layout.rst.
   * - T7
     - The generated stage netlists gave the reasons of the trim gates
       in the header only.
     - minor
     - design/stage_netlist.py writes the reason on a comment line above
       every segment, gate and fixed part.
     - spice/stage1.spice to stage3.spice.
   * - T8
     - A TRIM write pulls y1 to about 0.18 V for about 10 ns.
     - minor
     - None needed. Every reading waits 4 us after a TRIM write.
     - top at every corner.
