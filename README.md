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

The core is drawn (layout/core.py) and signed off alone by `signoff run
signoff/core.toml`: DRC and LVS are clean, and the core covers 170,779
um2 (0.171 mm2, 481 x 355 um) with 3,899 fF of extracted wiring
capacitance. Its own row, core_ripple, is 0.33 to 0.64 dB on the
extracted netlist over the four corners (at most 2 dB). The core is shown
in doc/core_layout.png and described in doc/core_layout.rst.

The table below gives the worst corner of the four for every row of the
specification. The extracted column comes from `signoff run
signoff/hinvpolyphase.toml` (the run that CI makes), in which every bench
simulates the extracted core with the replica, phase_switch and tap_mux
from their schematics (they are not drawn), so signoff labels the rows
"schematic". The schematic column comes from `signoff sim
signoff/hinvpolyphase.toml BENCH --corner NAME --schematic`, one bench at
one corner. Every analog block is transistors of the kit, and ppf_ctrl
runs in the loop of the top bench. The model column comes from `make
model-records` (doc/model_records.rst): the real-number model with the
parameters that the model bench simulates at each corner, swept at 32
frequencies, so its least rejection over the band is that of the sweep
points. The model is linear and has no figure for distortion, stability,
current, start-up or noise.

| Row | Limit | Extracted core | Schematic | Model | Worst corner | Status |
|---|---|---|---|---|---|---|
| irr, least image rejection over 0.3 to 13 MHz | at least 35 dB | 17.03 dB | 17.03 dB | 17.05 dB | ss_m20C_1v08 | missed, out of reach |
| irr_mismatch, samples at 30 dB, 40 samples | at least 37 of 40 | 0 of 40 | 0 of 40 | | ss_m20C_1v08 | missed, out of reach |
| ripple, 0.3 to 13 MHz | at most 2 dB | 0.47 dB | 0.57 dB | 0.45 dB | tt_27C_1v20 | met |
| thd, 150 mV peak per pin, 2 MHz, worst single-ended | at most -40 dBc | -50.2 dBc | -50.2 dBc | | ss_m20C_1v08 | met |
| phase_margin, every inverter loop, pads loaded | at least 50 deg | 90.9 deg | 92.2 deg | | ss_m20C_1v08_lowrc | met |
| pad_irr_error, 2 MHz, each of the three taps | at most 2 dB | 0.00 dB | 0.00 dB | 0.00 dB (tap 3) | every corner | met |
| supply_current, idle | at most 6 mA | 4.81 mA | 4.81 mA | | tt_27C_1v20 | met |
| function_tt, image rejection at 2 MHz at the pads | at least 35 dB | 45.6 dB | 46.3 dB | 45.1 dB | tt_27C_1v20 | met |
| function, image rejection at 2 MHz at the pads | at least 35 dB | 26.3 dB | 26.4 dB | 26.3 dB | ss_m20C_1v08 | missed, pending |
| startup, settling after a 1 us supply ramp | at most 10 us | 0.99 us | 0.99 us | | ff_85C_1v32 | met |
| model_gain, model against transistors at 2 MHz | at most 0.5 dB | 0.021 dB | | | ff_85C_1v32 | met |
| logic_bench, failed checks of the controller testbench | 0 | 0 of 425 | | | (RTL) | met |
| logic_reset, unknown outputs in the reset test | 0 | 0 of 5200 | | | (RTL) | met |
| flow_setup_slack, slow and fast, 5 % derate | at least 0 ns | 28.415 ns | | | (routed) | met |
| flow_hold_slack, slow and fast, 5 % derate | at least 0 ns | 0.190 ns | | | (routed) | met |
| flow_violations, detailed route | 0 | 0 | | | (routed) | met |
| noise (stretch), input-referred at 2 MHz | at most 30 nV/rtHz | 32.2 nV/rtHz | 32.2 nV/rtHz | | ff_85C_1v32 | missed |
| irr_typical (stretch) | at least 40 dB | 17.04 dB | 17.04 dB | 17.05 dB | tt_27C_1v20 | missed |
| pad_irr_error_mismatch (recorded), 40 samples | at most 2 dB | 0.0005 dB | not run | | ss_m20C_1v08 | met |

The image rejection rows are out of reach for three stages of this form.
The least rejection that three zeros can hold over 0.3 to 13 MHz at RC
factors from 0.804 to 1.224 is 17.04 dB, and the measured figure equals
it. Three attempts are recorded in doc/attempts/. The third, a trim of C1
and C2 that takes out the RC spread, raised the worst case to 18.67 dB on
the schematic and is not adopted; 35 dB needs five stages even with trim.
function is met at typical and missed at the RC extremes, where the spread
of rppd and cap_cmim moves the zeros away from 2 MHz. The top bench reads
every tap (1, 2 and 3) at the pads with both phase orders and holds each
to its own stage output, and checks that the pads carry nothing after
CLEAR. The response at typical is shown in doc/response_tt.png (`make
run`, extracted core, tt_27C_1v20). doc/datasheet.rst gives every figure
at every corner, with the plots.

The model bench simulates hinv, the gates and every element of the core
at the corner of the run, compiles the model with those figures and
compares its gain at 2 MHz with the extracted transistors. The controller
is checked in Icarus around the model (tb/) and routed with the kit's
stock OpenROAD flow (flow/, doc/flow.rst). Five planted faults are caught
by `make test`: the crossed tap selects (function_tt), the STEP that wraps
to 0 (logic_bench) and the hinv width slip (model_gain) in
signoff/hinvpolyphase.toml, and the stage 2 C1 slip and the layout slip
(LVS of core) in signoff/core.toml.

Everything not met is listed in signoff/pending, which CI prints.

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
| `make model`, `make model-test` | builds the model's gain testbench, runs the model's unit tests |
| `make model-typical` | regenerates model/corner_typical.sv from the model bench at typical |
| `make model-records` | model sweeps at every corner, doc/model_records.rst |
| `make thd-levels` | THD against input level at the slow corners, doc/thd_level.png |
| `make plots` | datasheet plots from the last `signoff run` of the filter |
| `make design` | prints the element design and rewrites design/elements.csv |

`python3 design/trim.py` prints the trimmed design of the third attempt.
A whole CI run on a clean clone took 404 s on 8 cores, against an aim of
30 minutes.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| design/ | element design program and its tests |
| spice/ | one subcircuit a file: hinv, replica, stage1 to stage3, core, phase_switch, tap_mux, hinvpolyphase, ppf_ctrl_cosim |
| bench/ | ngspice decks, the loops and measurement scripts, the frame generator |
| layout/ | the core's layout script from the kit's PCells, and the picture generator |
| rtl/ | ppf_ctrl |
| model/ | real-number model, its gain testbench and records script |
| tb/ | controller testbench and reset test |
| flow/ | OpenROAD flow settings, constraints and script of ppf_ctrl |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | measurement, frame, loop, model, logic and flow tests, cases and planted faults |
| doc/ | datasheet, design notes, design review, layout and flow notes, attempts, records, plots |
