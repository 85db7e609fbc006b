#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# records.py  datasheet plots and the THD level sweep
# ---------------------------------------------------------------------------

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from loops import spiceinit  # noqa: E402

CORNERS = ("tt_27C_1v20", "ss_m20C_1v08", "ss_m20C_1v08_lowrc", "ff_85C_1v32")
SLOW = ("ss_m20C_1v08", "ss_m20C_1v08_lowrc")
LEVELS_MV = (50, 100, 150, 200, 250, 300)
IRR_LIMIT_DB = 35.0
THD_LIMIT_DBC = -40.0
AMPLITUDE_LINE = "let amp = 0.150 * 1.005 / pin"


class RecordError(Exception):
    pass


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    pyplot().close(figure)


# ---------------------------------------------------------------------------
# Response and rejection at every corner
# ---------------------------------------------------------------------------

def corner_folders(run, bench):
    folders = {corner: Path(run) / "spec" / bench / corner for corner in CORNERS}
    missing = [str(folder) for folder in folders.values() if not folder.is_dir()]
    if missing:
        raise RecordError(f"no run folder {missing[0]}")
    return folders


def plot_corners(run, response_png, rejection_png):
    plt = pyplot()
    data = {corner: measure.response(folder) for corner, folder in corner_folders(run, "ac").items()}

    figure, axis = plt.subplots(figsize=(8, 5), dpi=90)
    for corner, (freq, gain, image) in data.items():
        line, = axis.semilogx(freq / 1e6, measure.db(gain), label=f"{corner}, positive")
        axis.semilogx(freq / 1e6, measure.db(image), linestyle="--", color=line.get_color(),
                      label=f"{corner}, negative")
    axis.axvspan(measure.BAND_HZ[0] / 1e6, measure.BAND_HZ[1] / 1e6, color="0.92")
    axis.set_xlabel("|frequency| (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-80, 10)
    axis.set_title("Response at both signs of frequency, extracted core")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left", fontsize=7, ncol=2)
    save(figure, response_png)

    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=90)
    for corner, (freq, gain, image) in data.items():
        axis.semilogx(freq / 1e6, -measure.db(image / gain), label=corner)
    axis.axhline(IRR_LIMIT_DB, color="k", linewidth=0.8, linestyle=":", label="35 dB limit")
    axis.axvspan(measure.BAND_HZ[0] / 1e6, measure.BAND_HZ[1] / 1e6, color="0.92")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("image rejection (dB)")
    axis.set_ylim(0, 80)
    axis.set_title("Image rejection, extracted core")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
    save(figure, rejection_png)


# ---------------------------------------------------------------------------
# Trim search as the tester sees it
# ---------------------------------------------------------------------------

SEARCH_LINE = re.compile(r"^trim search: code (\d+) image (\S+) rejection (\S+) dB$")
CODE_LINE = re.compile(r"^trim_code = (\d+)$")


def search_readings(log):
    """Rejection at the pads of every code and the code kept, from a run log."""
    text = Path(log).read_text() if Path(log).is_file() else ""
    readings = {}
    for match in map(SEARCH_LINE.match, text.splitlines()):
        if match:
            readings[int(match.group(1))] = float(match.group(3))
    codes = [int(match.group(1)) for match in map(CODE_LINE.match, text.splitlines()) if match]
    if sorted(readings) != list(range(16)) or len(codes) != 1:
        raise RecordError(f"{log}: {len(readings)} search readings and {len(codes)} codes, expected 16 and 1")
    images = {code: float(match.group(2)) for code, match in
              ((int(m.group(1)), m) for m in map(SEARCH_LINE.match, text.splitlines()) if m)}
    if min(images, key=images.get) != codes[0]:
        raise RecordError(f"{log}: code {codes[0]} kept, but code {min(images, key=images.get)} has the smallest image")
    return readings, codes[0]


def plot_trim(run, output):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=90)
    kept = {}
    for corner, folder in corner_folders(run, "ac").items():
        readings, code = search_readings(folder / "run.log")
        codes = sorted(readings)
        line, = axis.plot(codes, [readings[code_] for code_ in codes], marker=".", label=f"{corner}, code {code}")
        axis.plot([code], [readings[code]], marker="o", markersize=9, fillstyle="none", color=line.get_color())
        kept[corner] = (code, readings[code])
    axis.axhline(IRR_LIMIT_DB, color="k", linewidth=0.8, linestyle=":", label="35 dB")
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("image rejection at the pads (dB)")
    axis.set_xticks(range(16))
    axis.set_title("Trim search at 27 C and 1.20 V, 2.00 MHz, tap 3, extracted core")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
    save(figure, output)
    return kept


# ---------------------------------------------------------------------------
# Mismatch spread
# ---------------------------------------------------------------------------

def sample_figures(run, bench, corner):
    folders = sorted(Path(run, "spec", bench).glob(f"{corner}_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise RecordError(f"no samples of {bench} at {corner} in {run}")
    rows = []
    for folder in folders:
        text = (folder / "post.log").read_text() if (folder / "post.log").is_file() else ""
        figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
        if "irr_min_db" not in figures or "irr_2mhz_db" not in figures:
            raise RecordError(f"{folder}: no image rejection in post.log")
        rows.append((float(figures["irr_min_db"]), float(figures["irr_2mhz_db"])))
    return np.array(rows)


def plot_mismatch(run, output, corner="ss_m20C_1v08"):
    plt = pyplot()
    rows = sample_figures(run, "mc", corner)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.5), dpi=90)
    for axis, column, title in zip(axes, (0, 1), ("least over 0.3 to 13 MHz", "at 2 MHz")):
        axis.hist(rows[:, column], bins=12, color="0.45")
        axis.xaxis.set_major_locator(plt.MaxNLocator(5))
        axis.set_xlabel("image rejection (dB)")
        axis.set_ylabel("samples")
        axis.set_title(f"{title}, {len(rows)} samples", fontsize=10)
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Mismatch, extracted core, {corner}", fontsize=11)
    save(figure, output)
    return rows


# ---------------------------------------------------------------------------
# THD against input level at the slow corners
# ---------------------------------------------------------------------------
# The thd bench's deck of a finished run is copied with the pin amplitude
# changed. measure.py reports a pin under 148 mV as a missed limit of the
# 150 mV row, which this sweep does not judge, so those figures are kept.

def level_deck(text, level_mv):
    if text.count(AMPLITUDE_LINE) != 1:
        raise RecordError("the thd deck has no single amplitude line")
    return text.replace(AMPLITUDE_LINE, f"let amp = {level_mv / 1e3:.4f} * 1.005 / pin")


def run_level(source, folder, level_mv):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(level_deck((source / "run.sp").read_text(), level_mv))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"ngspice failed in {folder}")
    try:
        figures = measure.measure_thd(folder, window_us=2.0)
    except measure.LimitMissed as missed:
        figures = missed.figures
    return figures


def thd_levels(run, output_csv, jobs=4):
    tasks = []
    for corner in SLOW:
        source = Path(run) / "spec" / "thd" / corner
        if not (source / "run.sp").is_file():
            raise RecordError(f"no thd run at {corner} in {run}")
        for level in LEVELS_MV:
            tasks.append((corner, level, source, Path(output_csv).parent / f"thd_{corner}_{level}mv"))
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda task: run_level(task[2], task[3], task[1]), tasks))
    with open(output_csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "level_mv", "pin_min_mv", "thd_dbc", "thd_diff_dbc"])
        for (corner, level, _, _), figures in zip(tasks, results):
            writer.writerow([corner, level, f"{figures['pin_min_mv']:.2f}", f"{figures['thd_dbc']:.2f}",
                             f"{figures['thd_diff_dbc']:.2f}"])


def read_levels(path):
    rows = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                rows.setdefault(row["corner"], []).append((float(row["pin_min_mv"]), float(row["thd_dbc"])))
            except (KeyError, TypeError, ValueError):
                raise RecordError(f"{path}: unreadable row {row}") from None
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


def plot_levels(path, output):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 4), dpi=90)
    for corner, points in read_levels(path).items():
        points.sort()
        axis.plot([level for level, _ in points], [thd for _, thd in points], marker="o", label=corner)
    axis.axhline(THD_LIMIT_DBC, color="k", linewidth=0.8, linestyle=":", label="-40 dBc limit")
    axis.axvline(150, color="0.6", linewidth=0.8)
    axis.set_xlabel("input pin amplitude (mV peak)")
    axis.set_ylabel("THD, worst single-ended output (dBc)")
    axis.set_title("THD at 2 MHz against input level, extracted core")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, output)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command", required=True)
    plots = sub.add_parser("plots")
    plots.add_argument("run", type=Path)
    plots.add_argument("--output", type=Path, default=Path("doc"))
    levels = sub.add_parser("thd-levels")
    levels.add_argument("run", type=Path)
    levels.add_argument("--csv", type=Path, default=Path("build/records/thd_levels.csv"))
    levels.add_argument("--output", type=Path, default=Path("doc/thd_level.png"))
    args = parser.parse_args(argv)

    try:
        if args.command == "plots":
            plot_corners(args.run, args.output / "response_corners.png", args.output / "rejection_band.png")
            for corner, (code, reading) in plot_trim(args.run, args.output / "trim_search.png").items():
                print(f"trim search {corner}: code {code}, {reading:.2f} dB at the pads at 27 C")
            rows = plot_mismatch(args.run, args.output / "mismatch.png")
            print(f"mismatch: least rejection {rows[:, 0].min():.3f} to {rows[:, 0].max():.3f} dB, "
                  f"at 2 MHz {rows[:, 1].min():.2f} to {rows[:, 1].max():.2f} dB")
        else:
            args.csv.parent.mkdir(parents=True, exist_ok=True)
            thd_levels(args.run, args.csv)
            plot_levels(args.csv, args.output)
            print(args.csv.read_text(), end="")
    except (OSError, RecordError, measure.MeasureError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
