# ---------------------------------------------------------------------------
# test_frames.py  tests of the top bench's frames and readback check
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "bench" / "frames.py"
sys.path.insert(0, str(ROOT / "bench"))

import frames  # noqa: E402

UNITS = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


# ---------------------------------------------------------------------------
# Stimulus read back from top_frames.inc
# ---------------------------------------------------------------------------

def number(word):
    if word == "{vdd}":
        return 1.0
    match = re.fullmatch(r"([-+0-9.e]+)([pnu]?)", word)
    return float(match[1]) * UNITS.get(match[2], 1.0)


def stimulus(include=ROOT / "bench" / "top_frames.inc"):
    """{pin: (times, volts)} of the PWL sources, with vdd = 1, and the resistors."""
    text = Path(include).read_text().replace("\n+", " ")
    sources = {}
    for name, body in re.findall(r"(?m)^v(\w+) \w+_source vss pwl\(([^)]*)\)", text):
        values = [number(word) for word in body.split()]
        sources[name] = (np.array(values[0::2]), np.array(values[1::2]))
    resistors = dict(re.findall(r"(?m)^r(\w+) \1_source \1 (\S+)$", text))
    return sources, resistors


def crossings(wave, rising):
    times, volts = wave
    found = []
    for index in range(len(times) - 1):
        low, high = volts[index], volts[index + 1]
        if (low < 0.5 <= high) if rising else (low >= 0.5 > high):
            found.append(times[index] + (0.5 - low) / (high - low) * (times[index + 1] - times[index]))
    return np.array(found)


def level(wave, time):
    return np.interp(time, *wave) > 0.5


def decoded_frames(include=ROOT / "bench" / "top_frames.inc"):
    """Bytes that a receiver sampling sdi on rising sclk while csn is low takes in."""
    sources, _ = stimulus(include)
    events = [(time, "sclk") for time in crossings(sources["sclk"], True)]
    events += [(time, "csn") for time in crossings(sources["csn"], False)]
    received, bits = [], []
    for time, kind in sorted(events):
        if kind == "csn" or level(sources["csn"], time):
            bits = []
            continue
        bits.append(int(level(sources["sdi"], time)))
        if len(bits) == 8:
            received.append(int("".join(map(str, bits)), 2))
            bits = []
    return received


def command(byte):
    code = byte >> 6
    if code == 0b01:
        return ("SET", byte & 1, byte >> 1 & 3)
    if byte >> 4 == 0b0001:
        return ("TRIM", byte & 15)
    if 0x20 <= byte <= 0x24:
        return ("BAND", byte & 7)
    if byte in (0x28, 0x29):
        return ("PAGE", byte & 1)
    return {0b00: ("NOP",), 0b10: ("STEP",), 0b11: ("CLEAR",)}[code]


# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------

def test_frames_decode_to_the_command_sequence():
    assert [command(byte) for byte in decoded_frames()] == [
        ("TRIM", 6), ("SET", 0, 1), ("STEP",), ("STEP",), ("SET", 1, 3), ("STEP",), ("STEP",), ("BAND", 2),
        ("CLEAR",), ("SET", 0, 3), ("SET", 1, 3), ("PAGE", 1), ("NOP",)]


def test_pins_swing_rail_to_rail_through_100_ohm():
    sources, resistors = stimulus()
    assert set(sources) == set(resistors) == {"rst_n", "sclk", "csn", "sdi"}
    assert all(value == "100" for value in resistors.values())
    for times, volts in sources.values():
        assert set(volts) <= {0.0, 1.0}
        assert np.all(np.diff(times) > 0)
        steps = np.diff(times)[np.diff(volts) != 0]
        assert steps == pytest.approx(2e-9)


def test_reset_clock_and_frame_timing():
    sources, _ = stimulus()
    assert crossings(sources["rst_n"], True) == pytest.approx([2.001e-6])
    assert len(crossings(sources["rst_n"], False)) == 0
    assert level(sources["rst_n"], 0.0) == 0 and level(sources["csn"], 0.0) == 1
    starts = crossings(sources["csn"], False)
    assert starts[0] == pytest.approx(2.501e-6)
    edges = crossings(sources["sclk"], True).reshape(13, 8)
    assert np.diff(edges, axis=1) == pytest.approx(100e-9)
    # SET follows the TRIM write in the next 1 us slot, CLEAR the BAND write
    # and NOP the PAGE select; every other frame waits at least 4 us after
    # the eighth bit of the one before, or 1 us after a STEP, and 2 us of
    # window more
    following = [1, 8, 12]
    assert starts[following] - starts[[index - 1 for index in following]] == pytest.approx(1e-6)
    after_step = [3, 4, 6, 7]
    assert np.all(starts[after_step] - edges[[index - 1 for index in after_step], -1] >= 3e-6)
    waiting = [index for index in range(2, 13) if index not in following + after_step]
    assert np.all(starts[waiting] - edges[[index - 1 for index in waiting], -1] >= 6e-6)


def test_windows_cover_every_tap_with_both_swaps():
    plan = frames.schedule()
    # CLEAR's window has the pads off, and tap 3 is read again in BAND 2
    assert [(window.tap, window.swap, window.band) for window in plan.windows] == [
        (1, 0, 0), (2, 0, 0), (3, 0, 0), (3, 1, 0), (1, 1, 0), (2, 1, 0), (0, 0, 0), (3, 0, 2), (3, 1, 2)]
    for window in plan.windows:
        # exactly four periods of 2 MHz, at least 4 us after the command, or
        # 1 us after a STEP, which moves only the tap
        assert (window.stop - window.start) / 1e12 == pytest.approx(4 / 2e6)
        frame = plan.frames[window.frame - 1]
        assert (frame.after.swap, frame.after.tap) == (window.swap, window.tap)
        wait = 1e-6 if frame.label == "STEP" else 4e-6
        assert window.start - frames.rising_edge(frame, 7) >= wait * 1e12
        later = [other.start for other in plan.frames[window.frame:]]
        assert window.stop <= min(later, default=plan.stop)
    printed = subprocess.run([sys.executable, SCRIPT, "windows"], capture_output=True, text=True, check=True)
    assert printed.stdout.splitlines() == [
        "1 0 8.5e-06 1.05e-05", "2 0 1.25e-05 1.45e-05", "3 0 1.65e-05 1.85e-05",
        "3 1 2.35e-05 2.55e-05", "1 1 2.75e-05 2.95e-05", "2 1 3.15e-05 3.35e-05",
        "0 0 3.95e-05 4.15e-05"]
    printed = subprocess.run([sys.executable, SCRIPT, "windows", "--band", "2"], capture_output=True, text=True,
                             check=True)
    assert printed.stdout.splitlines() == ["3 0 4.65e-05 4.85e-05", "3 1 5.35e-05 5.55e-05"]


def test_band_windows_wait_for_the_band_write():
    plan = frames.schedule()
    written = [frame for frame in plan.frames if frame.byte == 0x22]
    assert len(written) == 1 and written[0].label == "BAND 2"
    acts = frames.rising_edge(written[0], 7)
    narrow = [window for window in plan.windows if window.band]
    assert len(narrow) == 2
    for window in narrow:
        assert window.start - acts >= 8e-6 * 1e12
        assert window.start >= written[0].start + frames.SLOT + frames.BAND_WAIT
    # the setting 0 windows all close before the write
    assert all(window.stop <= written[0].start for window in plan.windows if window.tap and not window.band)


def test_band_wait_holds_with_no_frame_between(monkeypatch):
    sequence = [("SET swap=0 tap=1", 0x42, True), ("BAND 3", 0x23, False), ("STEP", 0x80, True)]
    monkeypatch.setattr(frames, "SEQUENCE", sequence)
    plan = frames.schedule()
    band_end = plan.frames[2].start + frames.SLOT
    assert plan.windows[-1].band == 3
    assert plan.windows[-1].start == band_end + frames.BAND_WAIT
    assert plan.windows[0].start == plan.frames[1].start + frames.SLOT + frames.SETTLE


def test_step_wraps_from_3_to_1():
    plan = frames.schedule()
    wraps = [frame for before, frame in zip(plan.frames, plan.frames[1:])
             if frame.byte >> 6 == frames.STEP and before.after.tap == 3]
    assert [frame.after[:3] for frame in wraps] == [(1, 1, 6)]


def test_readback_is_the_previous_state():
    # hand-worked: reset, TRIM 6, SET 0 1, STEP, STEP, SET 1 3, STEP wraps
    # to 1, STEP, BAND 2, CLEAR, SET 0 3, SET 1 3, PAGE 1, NOP, with trim 6
    # in bits 6:3 on page 0 and the band on page 1
    assert [frame.expected for frame in frames.schedule().frames] == [
        0x30, 0x30, 0x32, 0x34, 0x36, 0x37, 0x33, 0x35, 0x35, 0x30, 0x36, 0x37, 0x02]


@pytest.mark.parametrize("state, byte, after", [
    ((1, 2, 6), 0x00, (1, 2, 6)),
    ((0, 0, 6), 0x47, (1, 3, 6)),
    ((1, 3, 6), 0x42, (0, 1, 6)),
    ((1, 0, 6), 0x80, (1, 1, 6)),
    ((0, 1, 6), 0x80, (0, 2, 6)),
    ((0, 3, 6), 0x80, (0, 1, 6)),
    ((1, 3, 9), 0xC0, (0, 0, 9)),
    ((1, 2, 6), 0x1A, (1, 2, 10)),
    ((0, 3, 6), 0x10, (0, 3, 0)),
    ((0, 3, 6), 0x1F, (0, 3, 15)),
    ((1, 2, 9), 0x20, (1, 2, 9)),
    ((1, 2, 9), 0x2F, (1, 2, 9)),
    ((1, 2, 9), 0x3F, (1, 2, 9)),
    ((1, 2, 9), 0x0F, (1, 2, 9)),
])
def test_command_table(state, byte, after):
    assert frames.execute(state, byte)[:3] == after


@pytest.mark.parametrize("state, byte, after", [
    ((1, 2, 9, 0, 0), 0x20, (1, 2, 9, 0, 0)),
    ((1, 2, 9, 0, 0), 0x22, (1, 2, 9, 2, 0)),
    ((1, 2, 9, 3, 0), 0x24, (1, 2, 9, 4, 0)),
    ((1, 2, 9, 3, 0), 0x25, (1, 2, 9, 3, 0)),
    ((1, 2, 9, 3, 0), 0x27, (1, 2, 9, 3, 0)),
    ((1, 2, 9, 3, 0), 0x29, (1, 2, 9, 3, 1)),
    ((1, 2, 9, 3, 1), 0x28, (1, 2, 9, 3, 0)),
    ((1, 2, 9, 3, 1), 0xC0, (0, 0, 9, 3, 1)),
    ((1, 2, 9, 3, 1), 0x47, (1, 3, 9, 3, 1)),
])
def test_band_and_page_commands(state, byte, after):
    assert frames.execute(state, byte) == after


def test_band_byte():
    assert [frames.band_byte(setting) for setting in range(5)] == [0x20, 0x21, 0x22, 0x23, 0x24]
    for setting in (-1, 5):
        with pytest.raises(ValueError):
            frames.band_byte(setting)


@pytest.mark.parametrize("band", [2, 4])
def test_readback_of_page_1_is_the_band(band):
    assert frames.readback((1, 3, 0b1010, band, 1)) == band
    assert frames.readback((1, 3, 0b1010, band, 0)) == 0b0101_0111


def test_trim_byte():
    assert [frames.trim_byte(code) for code in (0, 0b1010, 0b0101, 15)] == [0x10, 0x1A, 0x15, 0x1F]
    for code in (-1, 16):
        with pytest.raises(ValueError):
            frames.trim_byte(code)


def test_readback_carries_trim_in_bits_6_to_3():
    assert frames.readback((0, 0, 0b1010)) == 0b0101_0000
    assert frames.readback((0, 0, 0b0101)) == 0b0010_1000
    assert frames.readback((1, 2, 0b1010)) == 0b0101_0101
    assert frames.readback((1, 3, 0b0101)) == 0b0010_1111


def test_generated_files_are_current(tmp_path):
    subprocess.run([sys.executable, SCRIPT, "write", "--include", tmp_path / "top_frames.inc",
                    "--table", tmp_path / "top_frames.csv"], check=True)
    for name in ("top_frames.inc", "top_frames.csv"):
        assert (tmp_path / name).read_text() == (ROOT / "bench" / name).read_text()
        assert (tmp_path / name).read_text().splitlines()[0].endswith("python3 bench/frames.py write, do not edit")


# ---------------------------------------------------------------------------
# Readback check
# ---------------------------------------------------------------------------

def check(tmp_path, case, vdd="1.2", table=CASES / "frames_table_tap3.csv"):
    """The sdo cases were cut for the five-frame table kept beside them."""
    if case:
        shutil.copy(CASES / case, tmp_path / "sdo.txt")
    arguments = [sys.executable, SCRIPT, "check", tmp_path, "--table", table] + (["--vdd", vdd] if vdd else [])
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run(arguments, capture_output=True, text=True, cwd=tmp_path, env=environment)


def errors(done):
    return int(re.fullmatch(r"readback_errors = (\d+)", done.stdout.strip())[1])


def test_check_passes_the_right_bits(tmp_path):
    done = check(tmp_path, "frames_sdo_good.txt")
    assert done.returncode == 0 and errors(done) == 0


@pytest.mark.parametrize("case", ["frames_sdo_high_flipped.txt", "frames_sdo_low_flipped.txt"])
def test_check_fails_one_flipped_bit(tmp_path, case):
    done = check(tmp_path, case)
    assert done.returncode == 1 and errors(done) == 1


def test_check_fails_a_level_between_the_rails(tmp_path):
    # one expected 1 and one expected 0 read vdd/2, as an unknown shows
    done = check(tmp_path, "frames_sdo_unknown.txt")
    assert done.returncode == 1 and errors(done) == 2


@pytest.mark.parametrize("vdd, code", [("1.2", 0), ("2.4", 1), ("0.6", 1)])
def test_check_threshold_follows_vdd(tmp_path, vdd, code):
    # levels of 0.25 V and 0.95 V read as logic only at 1.2 V
    assert check(tmp_path, "frames_sdo_margins.txt", vdd).returncode == code


@pytest.mark.parametrize("case", [None, "frames_sdo_garbled.txt", "frames_sdo_no_header.txt",
                                  "frames_sdo_short.txt"])
def test_check_fails_without_a_whole_waveform(tmp_path, case):
    done = check(tmp_path, case)
    assert done.returncode == 2 and "readback_errors" not in done.stdout


# hand-worked readback of the tap schedule, frame starts in us
TAP_STARTS = [2.5, 3.5, 10.5, 14.5, 18.5, 25.5, 29.5, 33.5, 34.5, 41.5, 48.5, 55.5, 56.5]
TAP_READBACK = [0x30, 0x30, 0x32, 0x34, 0x36, 0x37, 0x33, 0x35, 0x35, 0x30, 0x36, 0x37, 0x02]


def tap_readback(trim):
    """TAP_READBACK after a TRIM write of another code; the first frame
    still reads the reset code, and the last reads page 1."""
    return TAP_READBACK[:1] + [byte & 0x07 | trim << 3 for byte in TAP_READBACK[1:-1]] + TAP_READBACK[-1:]


def write_sdo(path, readback=TAP_READBACK, vdd=1.2):
    """sdo low between frames and each readback bit held through its sclk period."""
    points = [(0.0, 0.0)]
    for start, byte in zip(TAP_STARTS, readback):
        for bit in range(8):
            level = vdd * (byte >> (7 - bit) & 1)
            begin = start * 1e-6 + bit * 100e-9
            points += [(begin + 5e-9, level), (begin + 95e-9, level)]
        points.append((start * 1e-6 + 805e-9, 0.0))
    points.append((57.6e-6, 0.0))
    lines = [" time            v(sdo)"] + [f" {time:.8e}  {volts:.8e} " for time, volts in points]
    Path(path).write_text("\n".join(lines) + "\n")


def test_check_passes_the_tap_schedule(tmp_path):
    write_sdo(tmp_path / "sdo.txt")
    done = check(tmp_path, None, table=ROOT / "bench" / "top_frames.csv")
    assert done.returncode == 0 and errors(done) == 0


@pytest.mark.parametrize("frame, wrong, count", [(4, 0x32, 2), (7, 0x35, 2), (10, 0x31, 1), (2, 0x50, 2),
                                                 (13, 0x00, 1), (13, 0x03, 1), (13, 0x04, 2)])
def test_check_fails_a_wrong_tap_readback(tmp_path, frame, wrong, count):
    readback = list(TAP_READBACK)
    readback[frame - 1] = wrong
    write_sdo(tmp_path / "sdo.txt", readback)
    done = check(tmp_path, None, table=ROOT / "bench" / "top_frames.csv")
    assert done.returncode == 1 and errors(done) == count


def test_check_fails_without_vdd(tmp_path):
    assert check(tmp_path, "frames_sdo_good.txt", vdd=None).returncode == 2


# ---------------------------------------------------------------------------
# Run-time TRIM code
# ---------------------------------------------------------------------------

def write_run_time(tmp_path, code):
    include, table = tmp_path / "frames.inc", tmp_path / "frames.csv"
    subprocess.run([sys.executable, SCRIPT, "write", "--trim", str(code), "--include", include,
                    "--table", table], check=True)
    return include, table


@pytest.mark.parametrize("code", [0b1010, 0b0101])
def test_run_time_code_is_written_first_and_read_back(tmp_path, code):
    include, table = write_run_time(tmp_path, code)
    assert decoded_frames(include)[:2] == [0x10 | code, 0x42]
    assert include.read_text().splitlines()[0] == f"* generated by python3 bench/frames.py write --trim {code}, do not edit"
    bits = {row["name"]: int(row["value"]) for row in frames.read_table(table)
            if row["kind"] == "sdo" and row["frame"] == "2"}
    assert [bits[f"bit{bit}"] for bit in range(7, -1, -1)] == [0] + [code >> bit & 1 for bit in (3, 2, 1, 0)] + [0, 0, 0]


def test_run_time_windows_follow_the_table(tmp_path):
    _, table = write_run_time(tmp_path, 0b1010)
    run_time = subprocess.run([sys.executable, SCRIPT, "windows", "--table", table],
                              capture_output=True, text=True, check=True)
    committed = subprocess.run([sys.executable, SCRIPT, "windows"], capture_output=True, text=True, check=True)
    assert run_time.stdout == committed.stdout and len(run_time.stdout.splitlines()) == 7
    narrow = [subprocess.run([sys.executable, SCRIPT, "windows", "--band", "2", *arguments],
                             capture_output=True, text=True, check=True).stdout
              for arguments in (["--table", table], [])]
    assert narrow[0] == narrow[1] and len(narrow[0].splitlines()) == 2


@pytest.mark.parametrize("code, read, count", [(0b1010, 0b1010, 0), (0b1010, 0b0101, 44), (0b0101, 0b0101, 0)])
def test_check_reads_the_run_time_code(tmp_path, code, read, count):
    # the reversed code misses all four trim bits in each of the 11 page-0 frames after the write
    _, table = write_run_time(tmp_path, code)
    write_sdo(tmp_path / "sdo.txt", tap_readback(read))
    done = check(tmp_path, None, table=table)
    assert done.returncode == (1 if count else 0) and errors(done) == count


def test_write_refuses_a_code_out_of_range(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "write", "--trim", "16", "--include", tmp_path / "frames.inc",
                           "--table", tmp_path / "frames.csv"], capture_output=True, text=True)
    assert done.returncode == 2 and not (tmp_path / "frames.inc").exists()


def windows(table):
    return subprocess.run([sys.executable, SCRIPT, "windows", "--table", table], capture_output=True, text=True)


@pytest.mark.parametrize("old, new", [
    ("window,2,tap=1 swap=0,8.5e-06", "window,2,tap=one swap=0,8.5e-06"),
    ("window,2,tap=1 swap=0,8.5e-06,1.05e-05", "window,2,tap=1 swap=0,8.5e-06,"),
    ("window,3,tap=2 swap=0,1.25e-05", "window,3,tap=2 swap=0,9.5e-06"),
    ("kind,frame,name", "sort,frame,name"),
    ("tap=3 swap=0 band=2", "tap=3 swap=0 band=7"),
])
def test_windows_fail_on_a_garbled_table(tmp_path, old, new):
    text = (ROOT / "bench" / "top_frames.csv").read_text()
    assert old in text
    (tmp_path / "frames.csv").write_text(text.replace(old, new, 1))
    done = windows(tmp_path / "frames.csv")
    assert done.returncode == 2 and done.stdout == ""


def test_windows_and_check_fail_without_a_table(tmp_path):
    done = windows(tmp_path / "absent.csv")
    assert done.returncode == 2 and done.stdout == ""
    lines = (ROOT / "bench" / "top_frames.csv").read_text().splitlines()
    (tmp_path / "frames.csv").write_text("\n".join(line for line in lines if not line.startswith("window")) + "\n")
    done = windows(tmp_path / "frames.csv")
    assert done.returncode == 2 and done.stdout == ""
    write_sdo(tmp_path / "sdo.txt")
    done = check(tmp_path, None, table=tmp_path / "absent.csv")
    assert done.returncode == 2 and "readback_errors" not in done.stdout


def test_windows_of_a_setting_without_any_fail(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "windows", "--band", "3"], capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == "" and "BAND setting 3" in done.stderr
    done = subprocess.run([sys.executable, SCRIPT, "windows", "--band", "5"], capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""


# ---------------------------------------------------------------------------
# Controller pins
# ---------------------------------------------------------------------------
# The committed table's states ahead of each frame, by hand from the frame
# list of bench/top_frames.inc: taps 0 0 1 2 3 3 1 2 2 0 3 3 3 and 3 at the
# end; BAND 2 from the sample ahead of frame 9 on.

TABLE = ROOT / "bench" / "top_frames.csv"
TAPS_AHEAD = [0, 0, 1, 2, 3, 3, 1, 2, 2, 0, 3, 3, 3, 3]


def write_pins(folder, vdd=1.2, change=None, table=TABLE):
    """pins.txt and sdo.txt holding the expected levels at every sample;
    change(label, pin, level) may give another level in volts."""
    rows = []
    bands = frames.band_decode.read_table(frames.BAND_TABLE)
    for label, when, state in frames.pin_samples(table):
        volts = []
        for pin, level in zip(frames.PINS, frames.pin_levels(state, bands)):
            wanted = vdd * level
            volts.append(wanted if change is None else change(label, pin, level, wanted))
        rows += [(when - 1e-9, volts), (when + 1e-9, volts)]
    lines = ["time " + " ".join(f"v({pin})" for pin in frames.PINS)]
    lines += [f"{time:.12e} " + " ".join(f"{value:.6e}" for value in volts) for time, volts in rows]
    (Path(folder) / "pins.txt").write_text("\n".join(lines) + "\n")
    sdo = ["time v(sdo)"] + [f"{time:.12e} {vdd * level:.6e}" for _, _, time, level in frames.expected_samples(table)
                             for time in (time - 1e-9, time + 1e-9)]
    (Path(folder) / "sdo.txt").write_text("\n".join(sdo) + "\n")


def controller(folder, vdd="1.2"):
    arguments = [sys.executable, SCRIPT, "controller", folder, "--vdd", vdd, "--table", TABLE]
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=folder, env=environment)
    found = dict(re.findall(r"^(\w+) = (\d+)$", done.stdout, re.MULTILINE))
    return done.returncode, {name: int(value) for name, value in found.items()}, done.stderr


def test_pin_samples_follow_the_frames():
    samples = frames.pin_samples(TABLE)
    assert [state.tap for _, _, state in samples] == TAPS_AHEAD
    assert [state.band for _, _, state in samples] == [0] * 8 + [2] * 6
    assert samples[0][2] == frames.State(0, 0, frames.TRIM_NOMINAL, 0, 0)


def test_pin_levels_of_a_state():
    bands = frames.band_decode.read_table(frames.BAND_TABLE)
    levels = frames.pin_levels(frames.State(1, 2, 0b1010, 3), bands)
    assert levels[:8] == [1, 0, 1, 0, 0, 1, 0, 1]
    assert levels[8:] == [int(bit) for element in frames.band_decode.ELEMENTS for bit in bands[3][element]]


def test_controller_passes_the_right_levels(tmp_path):
    write_pins(tmp_path)
    assert controller(tmp_path) == (0, {"readback_errors": 0, "pin_errors": 0}, "")


def test_controller_counts_crossed_sel_lines(tmp_path):
    # sel1 and sel2 swapped: both are wrong wherever tap 1 or tap 2 is on
    crossed = {"sel1": "sel2", "sel2": "sel1"}
    bands = frames.band_decode.read_table(frames.BAND_TABLE)
    states = {label: state for label, _, state in frames.pin_samples(TABLE)}

    def cross(label, pin, level, wanted):
        if pin not in crossed:
            return wanted
        other = frames.PINS.index(crossed[pin])
        return 1.2 * frames.pin_levels(states[label], bands)[other]

    write_pins(tmp_path, change=cross)
    code, counts, report = controller(tmp_path)
    assert code == 0
    assert counts == {"readback_errors": 0, "pin_errors": 2 * sum(tap in (1, 2) for tap in TAPS_AHEAD)}
    assert counts["pin_errors"] == 10
    assert "sel1 before frame 3" in report


def test_controller_counts_a_band_line_stuck_at_setting_0(tmp_path):
    bands = frames.band_decode.read_table(frames.BAND_TABLE)
    line = next(bit for bit, (zero, two) in enumerate(zip(frames.pin_levels(frames.State(0, 0), bands),
                                                          frames.pin_levels(frames.State(0, 0, band=2), bands)))
                if zero != two)
    stuck = frames.PINS[line]
    write_pins(tmp_path, change=lambda label, pin, level, wanted:
               1.2 * frames.pin_levels(frames.State(0, 0), bands)[line] if pin == stuck else wanted)
    assert controller(tmp_path)[1]["pin_errors"] == 6


@pytest.mark.parametrize("level", [0, 1])
def test_controller_counts_an_unknown_of_either_level(tmp_path, level):
    def unknown(label, pin, expected, wanted):
        return 0.6 if (label, pin) == ("before frame 5", "trim1" if level else "trim0") else wanted
    write_pins(tmp_path, change=unknown)
    assert controller(tmp_path)[1]["pin_errors"] == 1


def test_controller_without_pins_file_fails(tmp_path):
    write_pins(tmp_path)
    (tmp_path / "pins.txt").unlink()
    code, counts, report = controller(tmp_path)
    assert (code, counts) == (2, {})
    assert "pins.txt" in report


@pytest.mark.parametrize("old, new", [("v(sel2)", "v(sel9)"), ("\n", "\nnot a number\n")])
def test_controller_garbled_pins_file_fails(tmp_path, old, new):
    write_pins(tmp_path)
    path = tmp_path / "pins.txt"
    path.write_text(path.read_text().replace(old, new, 1))
    assert controller(tmp_path)[:2] == (2, {})


def test_controller_pins_short_of_the_run_fail(tmp_path):
    write_pins(tmp_path)
    path = tmp_path / "pins.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-4]) + "\n")
    code, counts, report = controller(tmp_path)
    assert (code, counts) == (2, {})
    assert "not the sample" in report
