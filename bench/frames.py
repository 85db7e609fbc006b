#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# frames.py  serial stimulus and sdo readback check of the top bench
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "rtl"))
import band_decode  # noqa: E402

INCLUDE = HERE / "top_frames.inc"
BAND_TABLE = band_decode.TABLE
TABLE = HERE / "top_frames.csv"
WRITER = "python3 bench/frames.py write"

# ---------------------------------------------------------------------------
# Timing, in integer picoseconds
# ---------------------------------------------------------------------------

NS = 1000
US = 1000 * NS

EDGE          = 2 * NS
PERIOD        = 100 * NS
RESET_RELEASE = 2 * US
FIRST_FRAME   = 2500 * NS
SLOT          = 1 * US
CSN_RISE      = 850 * NS
SETTLE        = 4 * US
STEP_SETTLE   = 1 * US
WINDOW        = 2 * US
BAND_WAIT     = 8 * US
SOURCE_OHMS   = 100

# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

NOP, SET, STEP, CLEAR = 0b00, 0b01, 0b10, 0b11

# TRIM writes are frames 0x10 to 0x1F of the NOP space, BAND writes 0x20
# to 0x24 and page selects 0x28 and 0x29
TRIM_WRITE   = 0b0001
TRIM_NOMINAL = 6
TRIM_CODES   = range(16)
BAND_WRITE   = 0b00100
BAND_CODES   = range(5)
PAGE_SELECT  = 0b0010100

# setting read at the pads after the taps
BAND_READ    = 2


class State(NamedTuple):
    swap: int
    tap: int
    trim: int = TRIM_NOMINAL
    band: int = 0
    page: int = 0


def command_byte(code, swap=0, tap=0):
    return code << 6 | tap << 1 | swap


def trim_byte(code):
    if code not in TRIM_CODES:
        raise ValueError(f"TRIM code {code} is not 0 to 15")
    return TRIM_WRITE << 4 | code


def band_byte(setting):
    if setting not in BAND_CODES:
        raise ValueError(f"BAND setting {setting} is not 0 to 4")
    return BAND_WRITE << 3 | setting


def page_byte(page):
    return PAGE_SELECT << 1 | page


# label, command byte, whether a measurement window follows it; the run
# starts with a TRIM write ahead of these. The BAND write goes ahead of
# CLEAR, so its wait runs through the pads-off window, and the two windows
# of tap 3 after it read the narrow setting. PAGE 1 makes the last frame
# read BAND back.
SEQUENCE = [
    ("SET swap=0 tap=1",      command_byte(SET, swap=0, tap=1), True),
    ("STEP",                  command_byte(STEP),               True),
    ("STEP",                  command_byte(STEP),               True),
    ("SET swap=1 tap=3",      command_byte(SET, swap=1, tap=3), True),
    ("STEP",                  command_byte(STEP),               True),
    ("STEP",                  command_byte(STEP),               True),
    (f"BAND {BAND_READ}",     band_byte(BAND_READ),             False),
    ("CLEAR",                 command_byte(CLEAR),              True),
    ("SET swap=0 tap=3",      command_byte(SET, swap=0, tap=3), True),
    ("SET swap=1 tap=3",      command_byte(SET, swap=1, tap=3), True),
    ("PAGE 1",                page_byte(1),                     False),
    ("NOP",                   command_byte(NOP),                False),
]


def execute(state, byte):
    """The controller's (swap, tap, trim, band, page) after a frame."""
    swap, tap, trim, band, page = State(*state)
    code = byte >> 6
    if code == SET:
        return State(byte & 1, byte >> 1 & 3, trim, band, page)
    if code == STEP:
        return State(swap, 1 if tap == 3 else tap + 1, trim, band, page)
    if code == CLEAR:
        return State(0, 0, trim, band, page)
    if byte >> 4 == TRIM_WRITE:
        return State(swap, tap, byte & 0xF, band, page)
    if byte >> 3 == BAND_WRITE and byte & 7 in BAND_CODES:
        return State(swap, tap, trim, byte & 7, page)
    if byte >> 1 == PAGE_SELECT:
        return State(swap, tap, trim, band, byte & 1)
    return State(swap, tap, trim, band, page)


def readback(state):
    """Readback byte, {0, trim, tap, swap} on page 0 and {0, band} on page 1."""
    swap, tap, trim, band, page = State(*state)
    return band if page else trim << 3 | tap << 1 | swap


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

@dataclass
class Frame:
    number: int
    label: str
    byte: int
    start: int
    expected: int
    after: tuple


@dataclass
class Window:
    tap: int
    swap: int
    frame: int
    start: int
    stop: int
    band: int = 0


@dataclass
class Schedule:
    frames: list
    windows: list
    stop: int


def sequence(trim=TRIM_NOMINAL):
    return [(f"TRIM {trim}", trim_byte(trim), False)] + SEQUENCE


def schedule(trim=TRIM_NOMINAL):
    """Frames and windows of a run. A frame without a window is followed by
    the next one at once, so the TRIM write settles with the SET after it.
    A window opens SETTLE after its frame's slot, or STEP_SETTLE after a
    STEP, which moves only the tap on the pads and leaves the filter as it
    was (the datasheet's waits). A window with a tap on opens at least
    BAND_WAIT after the slot of the last BAND write and reads that setting;
    with the pads off it reads none."""
    steps = sequence(trim)
    frames, windows, state, time = [], [], State(0, 0), FIRST_FRAME
    band_written = None
    for number, (label, byte, measured) in enumerate(steps, 1):
        expected = readback(state)
        state = execute(state, byte)
        frames.append(Frame(number, label, byte, time, expected, state))
        time += SLOT
        if byte >> 3 == BAND_WRITE:
            band_written = time
        if measured:
            time += STEP_SETTLE if byte == command_byte(STEP) else SETTLE
            if band_written is not None and state.tap:
                time = max(time, band_written + BAND_WAIT)
            windows.append(Window(state.tap, state.swap, number, time, time + WINDOW,
                                  state.band if state.tap else 0))
            time += WINDOW
    return Schedule(frames, windows, time)


def rising_edge(frame, bit):
    """Start of the rising sclk edge that samples sdi bit 7 - bit."""
    return frame.start + PERIOD // 2 + bit * PERIOD


def samples(plan):
    """(frame, name, time, level) of every expected sdo value."""
    found = []
    for frame in plan.frames:
        found.append((frame.number, "idle", frame.start - PERIOD, 0))
        for bit in range(8):
            level = frame.expected >> (7 - bit) & 1
            found.append((frame.number, f"bit{7 - bit}", rising_edge(frame, bit) + EDGE // 2, level))
    return found


def changes(plan):
    """{pin: (level at time zero, [(time, new level), ...])}"""
    csn, sclk, sdi, level = [], [], [], 0
    for frame in plan.frames:
        csn += [(frame.start, 0), (frame.start + CSN_RISE, 1)]
        for bit in range(8):
            sclk += [(rising_edge(frame, bit), 1), (frame.start + (bit + 1) * PERIOD, 0)]

        # sdi is launched with csn, then on each falling sclk, and idles low
        for bit in range(9):
            value = frame.byte >> (7 - bit) & 1 if bit < 8 else 0
            if value != level:
                sdi.append((frame.start + bit * PERIOD, value))
                level = value
    return {"rst_n": (0, [(RESET_RELEASE, 1)]), "sclk": (0, sclk), "csn": (1, csn), "sdi": (0, sdi)}


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def nanoseconds(time):
    return f"{time / NS:g}n"


def seconds(time):
    return f"{time / 1e12:.10g}"


def level_text(level):
    return "{vdd}" if level else "0"


def writer(trim):
    return WRITER if trim == TRIM_NOMINAL else f"{WRITER} --trim {trim}"


def include_text(plan, trim=TRIM_NOMINAL):
    lines = [f"* generated by {writer(trim)}, do not edit",
             "* " + "-" * 75,
             "* top_frames.inc  serial stimulus of the top bench",
             "* " + "-" * 75,
             "* Each pin is driven through its own source resistance. Frames:"]
    lines += [f"*   {frame.number:<2} {frame.label:<18} csn low at {frame.start / US:4g} us, "
              f"then swap={frame.after.swap} tap={frame.after.tap} trim={frame.after.trim} "
              f"band={frame.after.band} page={frame.after.page}"
              for frame in plan.frames]
    lines += ["", "* end of run, in seconds", f".param frames_stop={seconds(plan.stop)}", ""]
    lines.append(".subckt top_frames rst_n sclk csn sdi vss")
    for signal, (first, steps) in changes(plan).items():
        lines.append(f"v{signal} {signal}_source vss pwl(0 {level_text(first)}")
        level = first
        for time, new in steps:
            lines.append(f"+ {nanoseconds(time)} {level_text(level)} {nanoseconds(time + EDGE)} {level_text(new)}")
            level = new
        lines[-1] += ")"
        lines.append(f"r{signal} {signal}_source {signal} {SOURCE_OHMS}")
        lines.append("")
    lines.append(".ends top_frames")
    return "\n".join(lines) + "\n"


def table_rows(plan):
    rows = [("kind", "frame", "name", "start_s", "stop_s", "value")]
    for frame in plan.frames:
        rows.append(("frame", frame.number, frame.label, seconds(frame.start), seconds(frame.start + SLOT), f"0x{frame.byte:02x}"))
    for number, name, time, level in samples(plan):
        rows.append(("sdo", number, name, seconds(time), "", level))
    for window in plan.windows:
        rows.append(("window", window.frame, window_name(window.tap, window.swap, window.band),
                     seconds(window.start), seconds(window.stop), ""))
    rows.append(("stop", "", "stop", seconds(plan.stop), "", ""))
    return rows


def window_name(tap, swap, band):
    return f"tap={tap} swap={swap}" + (f" band={band}" if band else "")


def write(include, table, trim=TRIM_NOMINAL):
    plan = schedule(trim)
    include.write_text(include_text(plan, trim))
    with open(table, "w", newline="") as handle:
        handle.write(f"# generated by {writer(trim)}, do not edit\n")
        csv.writer(handle, lineterminator="\n").writerows(table_rows(plan))


# ---------------------------------------------------------------------------
# Readback check
# ---------------------------------------------------------------------------

class CheckError(Exception):
    pass


def read_table(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows or "kind" not in rows[0]:
        raise CheckError(f"{path} holds no frame table")
    return rows


def expected_samples(path):
    try:
        found = [(row["frame"], row["name"], float(row["start_s"]), int(row["value"]))
                 for row in read_table(path) if row["kind"] == "sdo"]
    except (KeyError, TypeError, ValueError):
        raise CheckError(f"{path}: a sdo row is garbled") from None
    if not found:
        raise CheckError(f"{path} holds no sdo samples")
    return found


def table_windows(path, band=0):
    """(tap, swap, start_s, stop_s) of every window row in a BAND setting, in time order."""
    found = []
    for row in read_table(path):
        if row.get("kind") != "window":
            continue
        match = re.fullmatch(r"tap=([0-3]) swap=([01])(?: band=([1-4]))?", row.get("name") or "")
        try:
            start, stop = float(row["start_s"]), float(row["stop_s"])
        except (KeyError, TypeError, ValueError):
            match = None
        if not match or not (math.isfinite(start) and math.isfinite(stop) and 0 <= start < stop):
            raise CheckError(f"{path}: a window row is garbled")
        found.append((int(match[1]), int(match[2]), start, stop, int(match[3] or 0)))
    if not found:
        raise CheckError(f"{path} holds no windows")
    if any(later[2] < earlier[3] for earlier, later in zip(found, found[1:])):
        raise CheckError(f"{path}: the windows overlap or are out of order")
    chosen = [window[:4] for window in found if window[4] == band]
    if not chosen:
        raise CheckError(f"{path} holds no windows in BAND setting {band}")
    return chosen


def read_wrdata(path, names=("v(sdo)",)):
    """Time and the named columns of an ngspice wrdata file with vector names;
    one column comes back as a vector, more as an array of rows."""
    header = ["time", *names]
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    if not lines or [word.lower() for word in lines[0].split()] != header:
        raise CheckError(f"{path}: the first line is not the header '{' '.join(header)}'")
    values = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != len(header) or not all(map(math.isfinite, row)):
            raise CheckError(f"{path}, line {number}: '{line.strip()}' is not {len(header)} numbers")
        values.append(row)
    if len(values) < 2:
        raise CheckError(f"{path} holds fewer than two points")
    data = np.array(values)
    if np.any(np.diff(data[:, 0]) < 0):
        raise CheckError(f"{path}: time runs backwards")
    return data[:, 0], (data[:, 1] if len(names) == 1 else data[:, 1:])


def read_level(value, vdd):
    """0 or 1 of a pin, or None within vdd/4 of vdd/2, where the output
    bridge shows an unknown."""
    if abs(value - vdd / 2) < vdd / 4:
        return None
    return int(value > vdd / 2)


def readback_errors(wave, vdd, table=TABLE, report=sys.stderr):
    """Count the expected sdo values that the waveform misses, high above vdd/2.

    The output bridge shows an unknown as vdd/2, which would pass for a low,
    so a value within vdd/4 of vdd/2 counts as an error of either level.
    """
    if not vdd > 0:
        raise CheckError(f"vdd must be positive, not {vdd}")
    time, volts = read_wrdata(wave)
    errors = 0
    for frame, name, when, level in expected_samples(table):
        if not time[0] <= when <= time[-1]:
            raise CheckError(f"{wave} covers {time[0]:g} to {time[-1]:g} s, not the sample at {when:g} s")
        value = float(np.interp(when, time, volts))
        if read_level(value, vdd) != level:
            errors += 1
            print(f"frame {frame} {name} at {when:g} s reads {value:.3f} V, expected {level}", file=report)
    return errors


# ---------------------------------------------------------------------------
# Controller pins
# ---------------------------------------------------------------------------

PINS = ("swap", "sel1", "sel2", "sel3") + tuple(f"trim{bit}" for bit in range(4)) \
    + tuple(f"band{bit}" for bit in range(24))


def pin_levels(state, bands):
    """Levels of PINS in a controller state: swap, the one sel line of the
    tap, the TRIM bits and band_en of the band table's row."""
    state = State(*state)
    row = bands[state.band]
    enables = [int(bit) for element in band_decode.ELEMENTS for bit in row[element]]
    if len(enables) != len(PINS) - 8:
        raise CheckError(f"the band table gives {len(enables)} band lines, the controller has {len(PINS) - 8}")
    return [state.swap] + [int(state.tap == tap) for tap in (1, 2, 3)] \
        + [state.trim >> bit & 1 for bit in range(4)] + enables


def pin_samples(path):
    """(frame, time, state) of the pins: the state before each frame, read a
    clock period ahead of its csn, and the last frame's state at the end."""
    rows = read_table(path)
    try:
        frames = [(row["frame"], float(row["start_s"]), int(row["value"], 16))
                  for row in rows if row["kind"] == "frame"]
        stop = [float(row["start_s"]) for row in rows if row["kind"] == "stop"]
    except (KeyError, TypeError, ValueError):
        raise CheckError(f"{path}: a frame or stop row is garbled") from None
    if not frames or len(stop) != 1:
        raise CheckError(f"{path} holds no frames or not one stop row")
    lead = PERIOD / 1e12
    found, state = [], State(0, 0)
    for frame, start, byte in frames:
        found.append((f"before frame {frame}", start - lead, state))
        state = execute(state, byte)
    found.append(("at the end", stop[0] - lead, state))
    return found


def pin_errors(wave, vdd, table=TABLE, bands=BAND_TABLE, report=sys.stderr):
    """Count the controller's pins that miss the level of the frames sent so
    far, an unknown counting as a miss of either level."""
    if not vdd > 0:
        raise CheckError(f"vdd must be positive, not {vdd}")
    try:
        rows = band_decode.read_table(bands)
    except band_decode.BandTableError as error:
        raise CheckError(str(error)) from None
    time, volts = read_wrdata(wave, tuple(f"v({pin})" for pin in PINS))
    errors = 0
    for label, when, state in pin_samples(table):
        if not time[0] <= when <= time[-1]:
            raise CheckError(f"{wave} covers {time[0]:g} to {time[-1]:g} s, not the sample at {when:g} s")
        for column, (pin, level) in enumerate(zip(PINS, pin_levels(state, rows))):
            value = float(np.interp(when, time, volts[:, column]))
            if read_level(value, vdd) != level:
                errors += 1
                print(f"{pin} {label} at {when:g} s reads {value:.3f} V, expected {level}", file=report)
    return errors


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Serial frames of the top bench and their sdo readback.")
    commands = parser.add_subparsers(dest="command", required=True)
    writing = commands.add_parser("write", help="write top_frames.inc and top_frames.csv")
    writing.add_argument("--include", type=Path, default=INCLUDE)
    writing.add_argument("--table", type=Path, default=TABLE)
    writing.add_argument("--trim", type=int, choices=TRIM_CODES, default=TRIM_NOMINAL, metavar="CODE",
                         help=f"TRIM code written by the first frame, 0 to 15 (default {TRIM_NOMINAL})")
    checking = commands.add_parser("check", help="compare RUN_DIR/sdo.txt with the expected readback")
    checking.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                          help="folder holding sdo.txt (default $SIGNOFF_DIR)")
    checking.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"),
                          help="supply of the run in volts (default $SIGNOFF_VDD)")
    checking.add_argument("--table", type=Path, default=TABLE)
    pins = commands.add_parser("controller", help="readback of RUN_DIR/sdo.txt and the pins of RUN_DIR/pins.txt, "
                                                  "as counts of errors")
    pins.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                      help="folder holding sdo.txt and pins.txt (default $SIGNOFF_DIR)")
    pins.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"),
                      help="supply of the run in volts (default $SIGNOFF_VDD)")
    pins.add_argument("--table", type=Path, default=TABLE)
    pins.add_argument("--bands", type=Path, default=BAND_TABLE, help="band table of the decode")
    listing = commands.add_parser("windows", help="print each measurement window: tap, swap, start and stop in seconds")
    listing.add_argument("--table", type=Path, default=TABLE)
    listing.add_argument("--band", type=int, choices=BAND_CODES, default=0, metavar="SETTING",
                         help="windows read in this BAND setting, 0 to 4 (default 0)")
    options = parser.parse_args(arguments)

    if options.command == "write":
        write(options.include, options.table, options.trim)
    elif options.command == "windows":
        try:
            found = table_windows(options.table, options.band)
        except CheckError as error:
            print(f"frames.py: {error}", file=sys.stderr)
            return 2
        for tap, swap, start, stop in found:
            print(f"{tap} {swap} {start:.10g} {stop:.10g}")
    elif options.command == "controller":
        # Both counts print, and the exit is 0, whenever they could be read:
        # the rows judge the counts.
        try:
            if options.run_dir is None or options.vdd is None:
                raise CheckError("controller needs RUN_DIR and --vdd (or SIGNOFF_DIR and SIGNOFF_VDD)")
            folder, vdd = Path(options.run_dir), float(options.vdd)
            found = {"readback_errors": readback_errors(folder / "sdo.txt", vdd, options.table),
                     "pin_errors": pin_errors(folder / "pins.txt", vdd, options.table, options.bands)}
        except CheckError as error:
            print(f"frames.py: {error}", file=sys.stderr)
            return 2
        for name, count in found.items():
            print(f"{name} = {count}")
    else:
        try:
            if options.run_dir is None or options.vdd is None:
                raise CheckError("check needs RUN_DIR and --vdd (or SIGNOFF_DIR and SIGNOFF_VDD)")
            errors = readback_errors(Path(options.run_dir) / "sdo.txt", float(options.vdd), options.table)
        except CheckError as error:
            print(f"frames.py: {error}", file=sys.stderr)
            return 2
        print(f"readback_errors = {errors}")
        return 1 if errors else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
