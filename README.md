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
runs in the loop of the top bench.

| Row | Limit | Extracted core | Schematic | Worst corner | Status |
|---|---|---|---|---|---|
| irr, least image rejection over 0.3 to 13 MHz | at least 35 dB | 17.03 dB | 17.03 dB | ss_m20C_1v08 | missed, pending |
| irr_mismatch, samples at 30 dB, 40 samples | at least 37 of 40 | 0 of 40 | 0 of 40 | ss_m20C_1v08 | missed, pending |
| ripple, 0.3 to 13 MHz | at most 2 dB | 0.47 dB | 0.57 dB | tt_27C_1v20 | met |
| thd, 150 mV peak per pin, 2 MHz, worst single-ended | at most -40 dBc | -50.2 dBc | -50.2 dBc | ss_m20C_1v08 | met |
| phase_margin, every inverter loop, pads loaded | at least 50 deg | 90.9 deg | 92.2 deg | ss_m20C_1v08_lowrc | met |
| pad_irr_error, 2 MHz, each of the three taps | at most 2 dB | 0.00 dB | 0.00 dB | every corner | met |
| supply_current, idle | at most 6 mA | 4.81 mA | 4.81 mA | tt_27C_1v20 | met |
| function_tt, image rejection at 2 MHz at the pads | at least 35 dB | 45.6 dB | 46.3 dB | tt_27C_1v20 | met |
| function, image rejection at 2 MHz at the pads | at least 35 dB | 26.3 dB | 26.4 dB | ss_m20C_1v08 | missed, pending |
| startup, settling after a 1 us supply ramp | at most 10 us | 0.99 us | 0.99 us | ff_85C_1v32 | met |
| noise (stretch), input-referred at 2 MHz | at most 30 nV/rtHz | 32.2 nV/rtHz | 32.2 nV/rtHz | ff_85C_1v32 | missed |
| irr_typical (stretch) | at least 40 dB | 17.04 dB | 17.04 dB | tt_27C_1v20 | missed |
| pad_irr_error_mismatch (recorded), 40 samples | at most 2 dB | 0.0005 dB | not run | ss_m20C_1v08 | met |
| model_gain, logic and flow rows | | | | | not built, pending |

The image rejection rows are out of reach for three stages of this form.
The least rejection that three zeros can hold over 0.3 to 13 MHz at RC
factors from 0.804 to 1.224 is 17.04 dB, and the measured figure equals
it. Two of the three attempts are recorded (doc/attempts/). function is
met at typical and missed at the RC extremes, where the spread of rppd and
cap_cmim moves the zeros away from 2 MHz. The top bench reads every tap
(1, 2 and 3) at the pads with both phase orders and holds each to its own
stage output, and checks that the pads carry nothing after CLEAR. The response at typical is shown in doc/response_tt.png
(`make run`, extracted core, tt_27C_1v20).

Everything not met or not built yet is listed in signoff/pending, which CI
prints.

## 2. Tools

The project needs the sign-off command `signoff`, which judges every row
of the specification at the four corners, the planted faults and the
locked limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

It also needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, the IHP
SG13G2 kit under PDK_ROOT, GNU make and Python 3.11 with numpy, scipy,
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
the measurement, frame and loop tests with pytest, then `signoff run` on
every configuration in signoff/ (core.toml for the drawn core,
hinvpolyphase.toml for the filter). `make layout` draws the core alone and
`make picture` redraws doc/core_layout.png. `python3 design/elements.py` prints the element
design and rewrites design/elements.csv. CI (.ci/run) installs what it
uses and calls `make test`. A whole CI run on a clean clone took 9 to 13
minutes on 8 cores, against an aim of 30 minutes.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| design/ | element design program and its tests |
| spice/ | one subcircuit a file: hinv, replica, stage1 to stage3, core, phase_switch, tap_mux, hinvpolyphase, ppf_ctrl_cosim |
| bench/ | ngspice decks, the loops and measurement scripts, the frame generator |
| layout/ | the core's layout script from the kit's PCells, and the picture generator |
| rtl/ | ppf_ctrl |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | measurement and frame tests, cases and planted faults |
| doc/ | design notes, design review, attempts, plots |
