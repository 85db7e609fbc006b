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
the code it found: 5 at tt_27C_1v20, 0 at ss_m20C_1v08 and 13 at
ss_m20C_1v08_lowrc and ff_85C_1v32 in the sign-off run.

The core is drawn with the trim and the capacitor banks (layout/core.py)
and signed off alone by `signoff run signoff/core.toml`: DRC and LVS are
clean, and the core covers 391,285 um2 (0.391 mm2, 816 x 479 um) with
1,880 extracted devices and 20,360 fF of extracted wiring capacitance,
against budgets of 0.40 mm2 and 2,400 devices (rows core_area and
core_devices). Its own row, core_ripple, is 0.46 to 1.09 dB on the
extracted netlist over the four corners (at most 2 dB). The core is shown
in doc/core_layout.png and described in doc/core_layout.rst.

The table below gives the worst corner of the four for every row. The
extracted-core column comes from the sign-off run of CI on a clean clone
of this revision (`make test`, `signoff run signoff/hinvpolyphase.toml`),
in which every bench simulates the extracted core with the replica,
phase_switch and tap_mux from their schematics (they are not drawn), so
signoff labels the rows "schematic". Every analog block is transistors of
the kit, and ppf_ctrl runs in the loop of the top bench. The model column
comes from `make model-records` (doc/model_records.rst), which was run on
the core before the capacitor banks and not again since: the real-number
model with the parameters that the model bench simulated at each corner,
at the code that its own search found, swept at 32 frequencies, so its
least rejection over the band is that of the sweep points. The model is
linear and has no figure for distortion, stability, current, start-up or
noise.

| Row | Limit | Extracted core | Model | Worst corner | Status |
|---|---|---|---|---|---|
| irr, least image rejection over 0.3 to 13 MHz | at least 35 dB | 17.69 dB | 18.44 dB | ss_m20C_1v08 | missed, out of reach |
| irr_mismatch, samples at 30 dB, 40 samples | at least 37 of 40 | 0 of 40 | | ss_m20C_1v08 | missed, out of reach |
| ripple, 0.3 to 13 MHz | at most 2 dB | 1.09 dB | 0.65 dB | ss_m20C_1v08 | met |
| thd, 150 mV peak per pin, 2 MHz, worst single-ended, settings 0 and 1 | at most -40 dBc | -41.1 dBc (setting 1) | | ss_m20C_1v08 | met |
| phase_margin, every inverter loop in every setting, pads loaded | at least 50 deg | 74.3 deg (setting 4) | | tt_27C_1v20 | met |
| pad_irr_error, 2 MHz, each of the three taps | at most 2 dB | 0.00 dB | 0.00 dB (tap 3) | every corner | met |
| supply_current, idle | at most 6 mA | 4.81 mA | | tt_27C_1v20 | met |
| function_tt, image rejection at 2 MHz at the pads | at least 35 dB | 45.7 dB (code 5) | | tt_27C_1v20 | met |
| function, image rejection at 2 MHz at the pads | at least 35 dB | 40.5 dB (code 13); 45.7, 47.5 and 41.9 dB at the others | | ff_85C_1v32 | met |
| function_mc, samples at 35 dB, 40 samples each trimmed for itself | at least 37 of 40 | 40 of 40 | | ss_m20C_1v08 | met |
| irr_2mhz, image rejection at 2 MHz at the direct outputs | at least 35 dB | 40.53 dB (code 13) | | ff_85C_1v32 | met |
| tap_error_tt, worst tap's image rejection at the pads against its stage | at most 2 dB | 0.00 dB | | tt_27C_1v20 | met |
| controller_pins, controller lines that miss the frames sent (ctrl_seq) | 0 | 0 | | every corner | met |
| controller_readback, sdo readback bits that miss the frames sent (ctrl_seq) | 0 | 0 | | every corner | met |
| trim_codes, image nulls at all 16 codes against the code table | at most 1.4 % | 1.06 % | | ss_m20C_1v08_lowrc | met |
| startup, settling after a 1 us supply ramp, settings 0 and 1 | at most 10 us | 1.35 us | | ff_85C_1v32 | met |
| model_gain, model against transistors at 2 MHz, setting 0 | at most 0.5 dB | 0.225 dB | | ff_85C_1v32 | met |
| logic_bench, failed checks of the controller testbench | 0 | 0 of 3475 | | (RTL) | met |
| logic_reset, unknown outputs in the reset test | 0 | 0 of 5200 | | (RTL) | met |
| flow_setup_slack, slow and fast, 5 % derate | at least 0 ns | 28.632 ns | | (routed) | met |
| flow_hold_slack, slow and fast, 5 % derate | at least 0 ns | 0.190 ns | | (routed) | met |
| flow_violations, detailed route | 0 | 0 | | (routed) | met |
| band1_irr to band4_irr, least image rejection over each narrow band | at least 35 dB | 40.66 dB (BAND 4) | | ss_m20C_1v08 | met |
| band1_ripple to band4_ripple | at most 2 dB | 0.61 dB (BAND 4) | | ss_m20C_1v08_lowrc | met |
| band_mc, 40 samples at 35 dB in every narrow setting | at least 37 of 40 | 40 of 40 | | ss_m20C_1v08 | met |
| band_function, BAND 2 at 2 MHz at the pads | at least 35 dB | 49.73 dB | | ff_85C_1v32 | met |
| core_area, drawn core | at most 400,000 um2 | 391,285 um2 | | (layout) | met |
| core_devices, extracted devices of the core | at most 2,400 | 1,880 | | (netlist) | met |
| noise (stretch), input-referred at 2 MHz | at most 30 nV/rtHz | 32.5 nV/rtHz | | ff_85C_1v32 | missed |
| irr_typical (stretch) | at least 40 dB | 17.71 dB | 18.44 dB | tt_27C_1v20 | missed |
| band1_irr_aim to band4_irr_aim (stretch) | at least 40 dB | 40.66 dB (BAND 4) | | ss_m20C_1v08 | met |
| pad_irr_error_mismatch (recorded), 40 samples | at most 2 dB | 0.0011 dB | | ss_m20C_1v08 | met |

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
write included. ctrl_seq runs the controller alone through the same
output bridge on the same frames and holds every line (swap, sel, TRIM and
band_en) to the frames sent so far (controller_pins), and counts its
readback bits that miss (controller_readback). Every trim code is judged on the transistors: the codes
bench steps all 16 codes at each corner and holds each stage's image null,
relative to the reset code, to the code table (trim_codes). The response at
typical is shown in doc/response_tt.png (`make run`, extracted core,
tt_27C_1v20), and the tester's view of the search in doc/trim_search.png.
doc/datasheet.rst gives every figure at every corner, with the plots.

The programmable IF band is built. BAND selects setting 0, the specified
response, or one of four narrow settings (0.5 to 1.5, 1 to 3, 2 to 6 and 4
to 12 MHz). The element design of the capacitor banks (design/bands.py,
on the nodal model) places the zeros and poles of the narrow settings and
splits every C1 and C2 into a fixed part and four nested groups, each
behind a group switch and shorted by a shorting switch when off, with a
break-before-make drive. It writes design/band_table.csv and
design/bank_elements.csv, and design/bank_netlist.py writes the banked
stages and the core into spice/ (`make design`). ppf_ctrl holds the BAND
register (frames 0x20 to 0x24, readback through PAGE 0x29) and decodes it
into 24 group enables from the band table. The bands bench trims each part
in setting 0 and sweeps every narrow setting over its band: every setting
holds at least 40.66 dB of image rejection and at most 0.61 dB of ripple
at the four corners on the extracted core, and 40 of 40 mismatch samples
hold 35 dB in every narrow setting (band_mc). The top bench writes TRIM
and BAND 2 through the controller and reads 49.73 dB or more at 2 MHz at
the pads (band_function). thd and startup run in setting 0 and in setting
1, which has the largest swing and the slowest pole, and loops in every
setting. The real-number model takes BAND with each setting's C1, C2 and
bank switch capacitance from the model bench's block simulations at the
corner. The switches' on-resistance is not modelled, and the model's gain
in the narrow settings, printed beside model_gain but judged by no row,
is within 1.06 dB of the extracted transistors at their band centres, the
most in BAND 4 at the bcs corners (model bench, sign-off run).

The model bench simulates hinv, the gates and every element of the core
at the corner of the run, finds its trim code as the tester does, and
compares the model's gain at 2 MHz at that code with the extracted
transistors. The controller is checked in Icarus around the model (tb/)
and routed with the kit's stock OpenROAD flow (flow/, doc/flow.rst). Ten
planted faults are caught, each bound to the shortest row that catches it
with a figure. In signoff/hinvpolyphase.toml these are the crossed tap
selects (controller_pins), the phase 90 trim chain slip of the element program
(irr_2mhz), stage 2's trim bits 1 and 2 on each other's lines (trim_codes),
phase 90's stage 2 C1 group of BAND 1 at twenty times its value
(band1_irr), the STEP that wraps to 0, the TRIM outputs in reversed bit order and stage
2's C1 groups exchanged in the BAND decode (logic_bench), and the hinv
width slip (model_gain). The element program's slips are followed by both
the netlists and the drawing. In signoff/core.toml they are the stage 2 C1
slip and the layout slip (LVS of core).

The sign-off command gives SIGNOFF OPEN, with exit 0, when everything that
fails is listed in signoff/pending. At a release (`make release`, `signoff
run --release`) only rows that the lock marks out of reach may stand, and
they give SIGNOFF OPEN. Every band row is met, so only irr and
irr_mismatch of the specification stand open, with the two stretch rows
and one listed test miss of the project. `make release` on a clean clone
of commit 970d792 ended SIGNOFF PASS on signoff/core.toml and SIGNOFF OPEN
on signoff/hinvpolyphase.toml, with irr and irr_mismatch the only open
rows and every planted fault caught, and exited 0. Everything not met is
listed in signoff/pending, which CI prints.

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
and `signoff run` on every configuration in signoff/ (core.toml for the
drawn core, hinvpolyphase.toml for the filter, its model, its controller
bench and its flow), side by side, each into its own log under
build/test/, and prints the logs in turn once all have ended; it fails if
any of them fails. `make pytest` and `make signoff` run them one after
the other. CI (.ci/run) installs what it uses and calls `make test`.

Other targets are listed below. The records are too long for CI, and
their results are kept in doc/ with the runs that made them.

| Target | Job |
|---|---|
| `make layout`, `make picture` | draws the core, redraws doc/core_layout.png |
| `make flow`, `make flow-corners`, `make flow-drc` | routes ppf_ctrl, reports slack a corner, runs the kit's KLayout DRC on it |
| `make logic` | controller testbench and reset test in Icarus |
| `make model`, `make model-test` | builds the model's gain testbench, runs the model's unit tests |
| `make model-typical` | regenerates model/corner_typical.sv from the model bench at typical |
| `make model-records` | model sweeps at every corner, doc/model_records.rst |
| `make thd-levels` | THD against input level at the slow corners, doc/thd_level.png |
| `make plots` | datasheet plots from the last `signoff run` of the filter |
| `make design` | writes the element table and the trim tables from design/wide.json, the band and bank tables from design/bands.json, then the banked stage netlists, the core and bench/band_lines.inc, and checks the design |
| `make design-search` | places the zeros and poles of the wide design and of the narrow settings again (design/wide.json, design/bands.json, about half an hour) |
| `make bank-trial CORNER=NAME` | runs every BAND setting of spice/ on the schematic at one corner outside signoff (`SWITCHING=1` adds the break-before-make transient, `PLOT=PNG` draws every setting's response) |
| `make rtl` | writes rtl/ppf_band.sv from design/band_table.csv and builds ppf_ctrl for d_cosim |
| `make release` | `signoff run --release` on every configuration |

`python3 design/trim.py` prints the C1 and C2 trim of the third attempt, and
`python3 design/envelope.py` the second.

A whole CI run on a clean clone beside the lock, with an empty HOME, took
3,072 s on 8 cores of 2.0 GHz (commit edfbfe7), over the budget of 30
minutes (ci_time in signoff/pending): pytest 559 s beside the sign-off
runs, the core's configuration 263 s, and the filter's spec rows 2,176 s
and its faults 836 s. The same work took 1,379 s on the machine of the
run of commit c151757, where pytest took 266 s, so this machine takes 2.2
times as long. The filter's benches keep every core busy, so their time is
the sum of their runs over eight. Each mismatch sample
runs its response, pads and narrow settings after one trim search
(bench/mc.sp), operating points start with gmin stepping, the AC decks
move their lines by alter instead of resetting the circuit, and thd and
startup step 2 and 10 ns, each checked against the finer step
(doc/design_notes.rst, section 15). Every fault is bound to the shortest
row that catches it, and none reruns the top transient.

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
