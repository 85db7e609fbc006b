# hinvpolyphase

hinvpolyphase is a three-stage active-RC polyphase filter for the low-IF
receiver of a radio chip on IHP SG13G2. It takes the four phases of a
quadrature IF, passes positive frequencies from 0.3 to 13 MHz and
attenuates the image at negative frequencies. Every amplifier is a CMOS
inverter of sg13_lv devices, used as a transconductor and biased at its
trip point by its own feedback resistor, so the filter runs from one 1.2 V
rail with no op-amp. A replica inverter sets the input common mode. A test
mode reverses the input phase order and routes any stage to four test
pads, under a serial controller, so that a tester with one quadrature
source reads the image rejection.

```
 in0   ---+  +--------------+   +---------+   +---------+   +---------+
 in90  ---+--| phase_switch |---| stage1  |---| stage2  |---| stage3  |---+--- out0..out270
 in180 ---+  +------^-------+   +----+----+   +----+----+   +----+----+   |
 in270 ---+         | swap           |  y1         |  y2         |  y3    |
                    |                +-------------+-------------+--------+
  sclk csn sdi  +---+------+                       |
  rst_n sdo ----| ppf_ctrl |--- sel[3:1] ------> tap_mux ------------------- pad0..pad270
                +----------+
                replica (input tied to output) -------------------------- vcm
```

## 1. Results

R1 and R2 of every stage carry a 4-bit resistor trim (TRIM), which takes
the spread of the RC product of rppd and cap_cmim out of each die. A
tester trims once, at 27 C and 1.20 V, with a 2.00 MHz positive-sequence
tone, swap set and tap 3, keeping the code with the smallest image at the
pads; the code is written through ppf_ctrl after every reset. Every bench
that simulates the filter finds its own code in that way (one-frequency
AC points at 27 C and 1.20 V) and then measures at its corner, and prints
the code it found: 7 at tt_27C_1v20, 0 at ss_m20C_1v08 and 15 at
ss_m20C_1v08_lowrc and ff_85C_1v32 in the sign-off run.

The core is drawn with the trim (layout/core.py) and signed off alone by
`signoff run signoff/core.toml`: DRC and LVS are clean, and the core
covers 216,888 um2 (0.217 mm2, 494 x 439 um) with 800 extracted devices
and 6,733 fF of extracted wiring capacitance. Its own row, core_ripple, is
0.26 to 0.81 dB on the extracted netlist over the four corners (at most 2
dB). The core is shown in doc/core_layout.png and described in
doc/core_layout.rst.

The table below gives the worst corner of the four for every row. The
extracted-core column comes from the sign-off run of CI on a clean clone
of this revision (`make test`, `signoff run signoff/hinvpolyphase.toml`),
in which every bench simulates the extracted core with the replica,
phase_switch and tap_mux from their schematics (they are not drawn), so
signoff labels the rows "schematic". Every analog block is transistors of
the kit, and ppf_ctrl runs in the loop of the top bench. The model column
comes from `make model-records` (doc/model_records.rst): the real-number
model with the parameters that the model bench simulates at each corner,
at the code that its own search found, swept at 32 frequencies, so its
least rejection over the band is that of the sweep points. The model is
linear and has no figure for distortion, stability, current, start-up or
noise.

| Row | Limit | Extracted core | Model | Worst corner | Status |
|---|---|---|---|---|---|
| irr, least image rejection over 0.3 to 13 MHz | at least 35 dB | 18.25 dB | 18.44 dB | ss_m20C_1v08 | missed, out of reach |
| irr_mismatch, samples at 30 dB, 40 samples | at least 37 of 40 | 0 of 40 | | ss_m20C_1v08 | missed, out of reach |
| ripple, 0.3 to 13 MHz | at most 2 dB | 0.81 dB | 0.65 dB | ff_85C_1v32 | met |
| thd, 150 mV peak per pin, 2 MHz, worst single-ended | at most -40 dBc | -50.2 dBc | | ss_m20C_1v08_lowrc | met |
| phase_margin, every inverter loop, pads loaded | at least 50 deg | 82.2 deg | | ss_m20C_1v08 | met |
| pad_irr_error, 2 MHz, each of the three taps | at most 2 dB | 0.00 dB | 0.00 dB (tap 3) | every corner | met |
| supply_current, idle | at most 6 mA | 4.81 mA | | tt_27C_1v20 | met |
| function_tt, image rejection at 2 MHz at the pads | at least 35 dB | 45.8 dB (code 7) | 47.7 dB | tt_27C_1v20 | met |
| function, image rejection at 2 MHz at the pads | at least 35 dB | 42.1 dB (code 15); 45.8, 49.1 and 43.9 dB at the others | 46.0 dB | ff_85C_1v32 | met |
| function_mc, samples at 35 dB, 40 samples each trimmed for itself | at least 37 of 40 | 40 of 40 | | ss_m20C_1v08 | met |
| irr_2mhz, image rejection at 2 MHz at the direct outputs | at least 35 dB | 42.27 dB (code 15) | | ff_85C_1v32 | met |
| tap_error_tt, worst tap's image rejection at the pads against its stage | at most 2 dB | 0.00 dB | | tt_27C_1v20 | met |
| trim_codes, image nulls at all 16 codes against the code table | at most 1.4 % | 1.12 % | | ss_m20C_1v08_lowrc | met |
| startup, settling after a 1 us supply ramp | at most 10 us | 1.02 us | | ss_m20C_1v08 | met |
| model_gain, model against transistors at 2 MHz | at most 0.5 dB | 0.152 dB | | ss_m20C_1v08_lowrc | met |
| logic_bench, failed checks of the controller testbench | 0 | 0 of 3475 | | (RTL) | met |
| logic_reset, unknown outputs in the reset test | 0 | 0 of 5200 | | (RTL) | met |
| flow_setup_slack, slow and fast, 5 % derate | at least 0 ns | 28.632 ns | | (routed) | met |
| flow_hold_slack, slow and fast, 5 % derate | at least 0 ns | 0.190 ns | | (routed) | met |
| flow_violations, detailed route | 0 | 0 | | (routed) | met |
| noise (stretch), input-referred at 2 MHz | at most 30 nV/rtHz | 32.4 nV/rtHz | | ff_85C_1v32 | missed |
| irr_typical (stretch) | at least 40 dB | 18.31 dB | 18.44 dB | tt_27C_1v20 | missed |
| pad_irr_error_mismatch (recorded), 40 samples | at most 2 dB | 0.0015 dB | | ss_m20C_1v08 | met |
| band1_irr to band4_irr, least image rejection over each narrow band | at least 35 dB | not built | | | pending |
| band1_ripple to band4_ripple | at most 2 dB | not built | | | pending |
| band_mc, 40 samples at 35 dB in every narrow setting | at least 37 of 40 | not built | | ss_m20C_1v08 | pending |
| band_function, BAND 2 at 2 MHz at the pads | at least 35 dB | not built | | | pending |

function is met at every corner through the trim, and irr_2mhz holds the
same 35 dB on the AC bench at the direct outputs. function_mc is the
project's own row of the trimmed part under mismatch. The image rejection
rows over the band are out of reach for three stages of this form: three
zeros hold at most 18.9 dB over 0.3 to 13 MHz even with a perfect trim, and
35 dB needs five stages. The three recorded attempts are in doc/attempts/,
and the lock marks irr and irr_mismatch out of reach, so they stand
printed as unmet with their best figures. The top bench reads every tap
(1, 2 and 3) at the pads with both phase orders and holds each to its own
stage output (tap_error_tt gives the worst tap as a figure), checks that
the pads carry nothing after CLEAR, and reads back every command, the TRIM
write included. Every trim code is judged on the transistors: the codes
bench steps all 16 codes at each corner and holds each stage's image null,
relative to the reset code, to the code table (trim_codes). The response at
typical is shown in doc/response_tt.png (`make run`, extracted core,
tt_27C_1v20), and the tester's view of the search in doc/trim_search.png.
doc/datasheet.rst gives every figure at every corner, with the plots.

The programmable IF band is built in part. The element design of the
capacitor banks (design/bands.py, on the nodal model) places the zeros and
poles of the four narrow settings, splits every C1 and C2 into a fixed part
and four nested groups with their group and shorting switches, and writes
design/band_table.csv and design/bank_elements.csv. It predicts at least
42.06 dB over each narrow band after the tester's search at every corner
and RC factor from 0.804 to 1.224, at most 1.07 dB of ripple, 159.6 pF of
cap_cmim and at most 2.91 pF of switches on a gate node. ppf_ctrl holds
the BAND register (frames 0x20 to 0x24, readback through PAGE 0x29) and
decodes it into 24 group enables from the band table, and the real-number
model takes BAND by scaling each stage's C1 and C2 with the ratios of the
design tables (model/ppf_bank.sv). design/bank_netlist.py
writes the banked stages for trials on the schematic: `make bank-trial`
read 43.5 to 44.7 dB over each narrow band with at most 0.41 dB of ripple
at the four corners (doc/design_notes.rst, section 12). The
banked stages are not yet in spice/ and not drawn, because they land
together with the redrawn core, so the band rows and the parts that they
need stand in signoff/pending.

The model bench simulates hinv, the gates and every element of the core
at the corner of the run, finds its trim code as the tester does, and
compares the model's gain at 2 MHz at that code with the extracted
transistors. The controller is checked in Icarus around the model (tb/)
and routed with the kit's stock OpenROAD flow (flow/, doc/flow.rst). Nine
planted faults are caught, each bound to the shortest row that catches it
with a figure. In signoff/hinvpolyphase.toml these are the crossed tap
selects (tap_error_tt), the phase 90 trim chain slip of the element program
(irr_2mhz), stage 2's trim bits 1 and 2 on each other's lines (trim_codes),
the STEP that wraps to 0, the TRIM outputs in reversed bit order and stage
2's C1 groups exchanged in the BAND decode (logic_bench), and the hinv
width slip (model_gain). The element program's slips are followed by both
the netlists and the drawing. In signoff/core.toml they are the stage 2 C1
slip and the layout slip (LVS of core).

The sign-off command gives SIGNOFF OPEN, with exit 0, when everything that
fails is listed in signoff/pending. At a release (`make release`, `signoff
run --release`) only rows that the lock marks out of reach may stand, and
they give SIGNOFF OPEN. The band rows are pending because the banks are
not built, so a release run of the filter fails until they are, and
`make release` was not run on this revision. Everything not met is listed
in signoff/pending, which CI prints.

## 2. Tools

The project needs the sign-off command `signoff`, which judges every row
of the specification at the four corners, the planted faults and the
locked limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

It also needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, the IHP
SG13G2 kit under PDK_ROOT, the OpenROAD flow scripts under $FLOW_HOME with
Yosys and OpenROAD, KLayout, GNU make and Python 3.11 with numpy, scipy,
pytest and matplotlib (requirements.txt, from PyPI). The core's layout
script runs under $PYTHON_EXE, a Python with KLayout's klayout module.

## 3. Use

On a fresh machine with the tools above, the first command sets up the
Python packages and the second builds the controller for d_cosim, draws
the core (build/core.gds), runs the main job (ac at typical, its table and
doc/response_tt.png) and the tests:

    python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
    PATH=$PWD/build/venv/bin:$PATH make run test

`make test` is the test command. It runs the design program's tests and
the measurement, frame, loop, model, logic and flow tests with pytest,
then `signoff run` on every configuration in signoff/ (core.toml for the
drawn core, hinvpolyphase.toml for the filter, its model, its controller
bench and its flow). CI (.ci/run) installs what it uses and calls `make
test`.

Other targets are listed below. The records are too long for CI, and
their results are kept in doc/ with the runs that made them.

| Target | Job |
|---|---|
| `make layout`, `make picture` | draws the core, redraws doc/core_layout.png |
| `make flow`, `make flow-corners`, `make flow-drc` | routes ppf_ctrl, reports slack a corner, runs the kit's KLayout DRC on it |
| `make logic` | controller testbench and reset test in Icarus |
| `make model`, `make model-test` | writes model/ppf_bank.sv from the design tables, builds the model's gain testbench, runs the model's unit tests |
| `make model-typical` | regenerates model/corner_typical.sv from the model bench at typical |
| `make model-records` | model sweeps at every corner, doc/model_records.rst |
| `make thd-levels` | THD against input level at the slow corners, doc/thd_level.png |
| `make plots` | datasheet plots from the last `signoff run` of the filter |
| `make design` | writes the element table, the trim tables and the stage netlists from design/wide.json, the band and bank tables from design/bands.json, and checks the design |
| `make design-search` | places the zeros and poles of the wide design and of the narrow settings again (design/wide.json, design/bands.json, about half an hour) |
| `make bank-trial CORNER=NAME` | writes the banked stages into build/trial/spice and runs every BAND setting on the schematic at one corner (`SWITCHING=1` adds the break-before-make transient) |
| `make rtl` | writes rtl/ppf_band.sv from design/band_table.csv and builds ppf_ctrl for d_cosim |
| `make release` | `signoff run --release` on every configuration |

`python3 design/trim.py` prints the C1 and C2 trim of the third attempt, and
`python3 design/envelope.py` the second.
A whole CI run on a clean clone with an empty HOME took 954 s on 8 cores
(commit 865c84b), against a budget of 30 minutes: pytest 234 s, the core's
configuration under a minute, and the filter's spec rows 454 s and its
faults 206 s. Every fault is bound to the shortest row that catches it, so
only the tap cross reruns the top transient, at typical alone.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| design/ | element design program (wide design, trim, capacitor banks, stage and bank netlist writers) and its tests |
| spice/ | one subcircuit a file: hinv, replica, stage1 to stage3, core, phase_switch, tap_mux, hinvpolyphase, ppf_ctrl_cosim |
| bench/ | ngspice decks, the loops and measurement scripts, the frame generator |
| layout/ | the core's layout script from the kit's PCells, and the picture generator |
| rtl/ | ppf_ctrl, the BAND decode package and its generator |
| model/ | real-number model, its gain testbench and records script |
| tb/ | controller testbench and reset test |
| flow/ | OpenROAD flow settings, constraints and script of ppf_ctrl |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | measurement, frame, loop, model, logic and flow tests, cases and planted faults |
| doc/ | datasheet, design notes, design review, layout and flow notes, attempts, records, plots |
