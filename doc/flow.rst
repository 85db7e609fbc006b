=====================================
Place and route of ppf_ctrl
=====================================

The serial controller ppf_ctrl (rtl/ppf_ctrl.sv) is placed and routed with
the kit's stock ORFS flow for IHP SG13G2. ``make flow`` runs flow/flow.sh,
which starts the flow from build/flow with the settings of flow/config.mk and
the constraints of flow/constraint.sdc, writes the flow's own output to
build/flow/flow.log and prints three figures. The bench flow of
signoff/hinvpolyphase.toml runs the same script, and the rows
flow_setup_slack, flow_hold_slack and flow_violations read its figures.

1. Flow settings
================

The flow is set up as listed below. Every run starts from an empty
build/flow.

=========================== ==================================================
Platform                    ihp-sg13g2, ORFS under $FLOW_HOME
HDL front end               yosys read_slang (SYNTH_HDL_FRONTEND = slang)
Corners                     slow (sg13g2_stdcell_slow_1p08V_125C) and fast
                            (sg13g2_stdcell_fast_1p32V_m40C), the platform's
                            SLOW_LIB_FILES and FAST_LIB_FILES
Hold repair margin          0.2 ns (HOLD_SLACK_MARGIN)
Die                         150.24 x 150.36 um
Core                        108.00 x 105.84 um, 28 rows of 3.78 um
Placement density           0.35, utilization 21 %
Routing tracks              0.48 um in x and 0.42 um in y on Metal1 to Metal5
Routing layers              Metal2 to Metal5, layer adjustment 0.3
Clock tree                  at most 8 sinks a cluster, buffers 100 um apart
Filler cells                sg13g2_fill_1 and sg13g2_fill_2, no decap cells
Metal fill                  none (USE_FILL not set)
Threads                     2 (NUM_CORES)
=========================== ==================================================

The core margin is 21 um on every side. The power ring on TopMetal1 and
TopMetal2 reaches 16.5 um out from the core. At a margin of 17.3 um its via
stacks came within a Metal3 spacing of the sclk pin at the die edge, and the
detailed router needed 26 iterations and twice the run time to clear it.

2. Constraints
==============

The tester drives sdi, csn and rst_n from the falling edge of sclk and
samples sdo on the rising edge (SPI mode 0). The constraints are listed
below.

=========================== ==================================================
sclk                        100 ns (10 MHz)
Clock uncertainty           0.25 ns setup, 0.05 ns hold
Derate                      0.95 early, 1.05 late, on cells and nets
Input transition            0.5 ns on every input
Output load                 20 fF on every output
sdi, csn, rst_n             20 ns max and 1 ns min after the falling edge
sdo                         10 ns max and 0 ns min before the rising edge
swap, sel[3:1], trim[3:0]   20 ns max and 0 ns min before the rising edge
=========================== ==================================================

csn and rst_n reach the asynchronous clears of the flops, so their release
is timed as recovery and removal against both clock edges. swap, sel and
trim set the analog switches, and their output delay only bounds how long
they take to settle.

3. Results
==========

The figures below come from the run
``signoff sim signoff/hinvpolyphase.toml flow --out build/signoff-flow``
on the controller with its TRIM register, which met all three rows. The slack at each corner comes from
``make flow-corners`` (flow/corners.tcl), which loads 6_final.odb, the final
SDC and the extracted SPEF in OpenROAD with both corners defined.

=========================== ============= ============= ========================
Figure                      slow          fast          Printed
=========================== ============= ============= ========================
Setup slack                 28.882 ns     29.452 ns     setup_slack_ns = 28.8824
Hold slack                  0.566 ns      0.196 ns      hold_slack_ns = 0.19618
Detailed-route violations                               route_violations = 0
=========================== ============= ============= ========================

The printed slack is the worst over both corners, read from
finish__timing__setup__ws and finish__timing__hold__ws of the flow's
6_report.json, and the violations are detailedroute__route__drc_errors of
5_2_route.json. A missing key, a value that is not a number or an
unreadable report stops the script with an error.

The worst hold path runs from received[0] to sel[3] at the fast corner,
with 0.196 ns of slack against the 0.2 ns repair margin, and the paths
into trim[1] and trim[2] are within a picosecond of it. The worst setup
check is the recovery of the clears after rst_n at the slow corner, so the
setup slack is set by the input delay (30 ns from the input to the rising
edge) rather than by the logic. The trim outputs are constrained like sel.
report_checks on the same database and SPEF gives them at least 78.6 ns
of setup slack and 0.39 ns of hold slack, and check_setup finds no
unconstrained endpoint.

The routed block holds 135 cells besides the fillers: 25 flops, 48 gates,
6 inverters, 15 clock buffers and inverters and 41 buffers added for ports
and timing repair. The router's antenna check found no violation, and the
Liberty slew, capacitance and fanout limits are met. The whole run takes
about 45 s on two threads.

4. KLayout DRC
==============

The kit's DRC deck (libs.tech/klayout/tech/drc, run_drc.py, klayout 0.30.8)
was run once on build/flow/results/ihp-sg13g2/ppf_ctrl/base/6_final.gds of
the run above, with its default tables (main, density and the extra
rules), deep mode and one thread. ``make flow-drc`` repeats it into
build/flow/drc in about a minute and exits non-zero because of the density
rules below.

The main and extra tables report no error. The density table reports one
error for each of the nine rules listed below.

=========================== ============= ============= =====================
Rule                        Layer         Density       Least allowed
=========================== ============= ============= =====================
AFil.g                      Activ         12.93 %       35 %
GFil.g                      GatPoly       11.07 %       15 %
M1.j                        Metal1        10.73 %       35 %
M2.j                        Metal2        1.82 %        35 %
M3.j                        Metal3        1.84 %        35 %
M4.j                        Metal4        0.46 %        35 %
M5.j                        Metal5        1.00 %        35 %
TM1.c                       TopMetal1     15.73 %       25 %
TM2.c                       TopMetal2     15.98 %       25 %
=========================== ============= ============= =====================

These are the global density rules, which the deck measures over the whole
top cell. Here that cell is a 150 um block at 21 % utilization with no fill,
so every layer falls short. The rules apply to the finished chip, where the
block is a small part of the area and the chip's Activ, GatPoly and metal
fill is inserted over everything at once, so they are checked at chip level
and are not a defect of the block. The block's own rules (main and extra
tables) are clean.

5. Checks not run
=================

The following were not run on the routed block: the deck's antenna table
(--antenna), LVS of the routed block (the flow's ``make lvs`` fails as
installed), the flow's own KLayout check (``make drc`` of ORFS) and
sign-off's timing of a block, because ppf_ctrl is judged by the flow's
figures alone.
