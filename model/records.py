#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# records.py  long sweeps of the real-number model
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt_27C_1v20", "ss_m20C_1v08", "ss_m20C_1v08_lowrc", "ff_85C_1v32")
BAND_HZ = (0.3e6, 13e6)
SPOT_HZ = 2e6
# equal ratios, with 2 MHz itself added
SWEEP_HZ = tuple(sorted({float(f"{value:.4g}") for value in np.geomspace(0.1e6, 100e6, 31)} | {SPOT_HZ}))
TAP_SWEEP_HZ = tuple(sorted({float(f"{value:.4g}") for value in np.geomspace(0.1e6, 100e6, 16)} | {SPOT_HZ}))
SETTLE_S = 10e-6
MEASURE_S = 2e-6


class RecordError(Exception):
    pass


# ---------------------------------------------------------------------------
# One run of the gain testbench
# ---------------------------------------------------------------------------

def periods(frequency):
    """Settling over 10 us, whatever the frequency, and at least 2 us or 2 periods measured."""
    return max(1, math.ceil(SETTLE_S * frequency - 1e-9)), max(2, math.ceil(MEASURE_S * frequency - 1e-9))


def compile_corner(package, output):
    sources = (ROOT / "model/sources.f").read_text().split()
    result = subprocess.run(["iverilog", "-g2012", "-s", "gain_tb", "-o", str(output), str(package),
                             *sources, "model/gain_tb.sv"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"{package} does not compile: {result.stderr.strip()[:200]}")


def read_run(text, names):
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise RecordError(f"{len(found)} lines of {name} in the model's output")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise RecordError(f"{name} reads '{found[0]}'") from None
        if not math.isfinite(figures[name]):
            raise RecordError(f"{name} is {figures[name]}")
    return figures


def trim_code_of(package):
    """TRIM_CODE of a model_corner.sv, the code that the model bench searched."""
    text = Path(package).read_text()
    found = re.findall(r"^\s*localparam\s+int\s+TRIM_CODE\s*=\s*(\S+)\s*;", text, re.MULTILINE)
    if len(found) != 1 or not found[0].isdigit() or int(found[0]) > 15:
        raise RecordError(f"{package}: no single TRIM_CODE from 0 to 15")
    return int(found[0])


def run_point(vvp, frequency, image, tap, code):
    settle, measure = periods(frequency)
    command = ["vvp", "-n", str(vvp), f"+frequency_hz={frequency:g}", f"+trim={code}",
               f"+settle_periods={settle}", f"+measure_periods={measure}"]
    if image:
        command.append("+image")
    if tap:
        command.append(f"+tap={tap}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"vvp {vvp} at {frequency:g} Hz failed: {result.stderr.strip()[:200]}")
    names = ("gain_db", "pad_gain_db") if tap else ("gain_db",)
    return read_run(result.stdout, names)


# ---------------------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------------------

def sweep(packages, work, taps=True, jobs=4):
    """Rows of corner, tap, frequency, sign and gains, over every package."""
    work.mkdir(parents=True, exist_ok=True)
    points = []
    for corner, package in packages.items():
        vvp = work / f"gain_{corner}.vvp"
        code = trim_code_of(package)
        compile_corner(package, vvp)
        for frequency in SWEEP_HZ:
            for image in (False, True):
                points.append((corner, vvp, code, 0, frequency, image))
        if taps:
            for tap in (1, 2, 3):
                for frequency in TAP_SWEEP_HZ:
                    for image in (False, True):
                        points.append((corner, vvp, code, tap, frequency, image))
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda point: run_point(point[1], point[4], point[5], point[3], point[2]), points))
    return [{"corner": corner, "trim_code": code, "tap": tap, "frequency_hz": frequency, "sign": -1 if image else 1,
             **figures}
            for (corner, _, code, tap, frequency, image), figures in zip(points, results)]


def corner_code(rows, corner):
    codes = {row["trim_code"] for row in rows if row["corner"] == corner}
    if len(codes) != 1:
        raise RecordError(f"{corner}: trim codes {sorted(codes)} in the sweep, expected one")
    return codes.pop()


def curves(rows, corner, tap=0, key="gain_db"):
    """Frequency, positive and image gain (dB) of one corner and tap."""
    chosen = [row for row in rows if row["corner"] == corner and row["tap"] == tap]
    positive = {row["frequency_hz"]: row[key] for row in chosen if row["sign"] == 1}
    image = {row["frequency_hz"]: row[key] for row in chosen if row["sign"] == -1}
    if not positive or positive.keys() != image.keys():
        raise RecordError(f"{corner} tap {tap}: the two signs were not swept at the same points")
    frequency = np.array(sorted(positive))
    return frequency, np.array([positive[f] for f in frequency]), np.array([image[f] for f in frequency])


def summary(rows, corner, tap=0, key="gain_db"):
    frequency, positive, image = curves(rows, corner, tap, key)
    rejection = positive - image
    inside = (frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1])
    spot = np.argmin(np.abs(frequency - SPOT_HZ))
    if abs(frequency[spot] / SPOT_HZ - 1) > 1e-6 or not inside.any():
        raise RecordError(f"{corner}: no sweep point near 2 MHz or in the band")
    worst = np.flatnonzero(inside)[np.argmin(rejection[inside])]
    return {"least_db": float(rejection[worst]), "least_mhz": float(frequency[worst] / 1e6),
            "spot_hz": float(frequency[spot]), "irr_spot_db": float(rejection[spot]),
            "gain_spot_db": float(positive[spot]), "ripple_db": float(np.ptp(positive[inside])),
            "image_max_db": float(np.max(image))}


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(f"{str(cell):<{width}}" for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *[line(row) for row in rows], rule]


def record(rows, source, taps=True):
    lines = [".. Generated by model/records.py (make model-records); do not edit.", "",
             "=" * 31, "Real-number model: long records", "=" * 31, "",
             f"The model ran with the parameters of {source}, one corner each, at the trim code "
             "that the same bench run found as the tester does, at "
             f"{len(SWEEP_HZ)} frequencies from 0.1 to 100 MHz (30 equal ratios and 2 MHz) at both signs of "
             "frequency. Each point settles for 10 us and is measured over 2 us or 2 periods, "
             "whichever is longer. Figures over the band are the least of the sweep points "
             "that fall in 0.3 to 13 MHz, so a dip between points is not seen.", "",
             "1. Output", "=========", "",
             "The table below lists the trim code, the image rejection and the gain of the last stage "
             "at every corner.", ""]
    body = []
    for corner in CORNERS:
        found = summary(rows, corner)
        body.append([corner, corner_code(rows, corner), f"{found['least_db']:.2f}", f"{found['least_mhz']:.3g}",
                     f"{found['irr_spot_db']:.2f}", f"{found['gain_spot_db']:.2f}", f"{found['ripple_db']:.2f}"])
    lines += table(["Corner", "Trim code", "Least IRR, dB", "At MHz", "IRR 2 MHz, dB", "Gain 2 MHz, dB",
                    "Ripple, dB"], body)
    lines += ["", "The limits of the specification are 35 dB of image rejection over the band and 2 dB of "
              "ripple. The rejection rows are missed on the model as on the transistors.", ""]
    if taps:
        lines += ["2. Taps at the pads", "===================", "",
                  f"Each tap was swept at {len(TAP_SWEEP_HZ)} frequencies with both signs, reading pad0 "
                  "with its 10 pF, at every corner. The table below gives the pad's gain and image "
                  "rejection at 2 MHz and the least rejection in the band.", ""]
        body = []
        for corner in CORNERS:
            for tap in (1, 2, 3):
                found = summary(rows, corner, tap, "pad_gain_db")
                direct = summary(rows, corner, tap, "gain_db")
                body.append([corner, tap, f"{found['gain_spot_db']:.2f}", f"{found['irr_spot_db']:.2f}",
                             f"{found['least_db']:.2f}", f"{found['irr_spot_db'] - direct['irr_spot_db']:+.3f}"])
        lines += table(["Corner", "Tap", "Pad gain 2 MHz, dB", "Pad IRR 2 MHz, dB", "Pad least IRR, dB",
                        "Stage 3 IRR difference, dB"], body)
        lines += ["", "The last column compares the pad's rejection at 2 MHz with that of the last stage's "
                  "output in the same run, so only tap 3 is expected near zero.", ""]
    return "\n".join(lines)


def write_csv(rows, path):
    keys = ["corner", "trim_code", "tap", "frequency_hz", "sign", "gain_db", "pad_gain_db"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, keys, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row.get(key, "") for key in keys})


def read_csv(path):
    rows = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                found = {"corner": row["corner"], "trim_code": int(row["trim_code"]), "tap": int(row["tap"]),
                         "frequency_hz": float(row["frequency_hz"]), "sign": int(row["sign"]),
                         "gain_db": float(row["gain_db"])}
                if row["pad_gain_db"]:
                    found["pad_gain_db"] = float(row["pad_gain_db"])
            except (KeyError, TypeError, ValueError):
                raise RecordError(f"{path}: unreadable row {row}") from None
            rows.append(found)
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


def packages_in(folder):
    packages = {corner: Path(folder) / corner / "model_corner.sv" for corner in CORNERS}
    missing = [str(path) for path in packages.values() if not path.is_file()]
    if missing:
        raise RecordError(f"no model parameters {missing[0]}")
    return packages


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", type=Path, help="folder with CORNER/model_corner.sv")
    parser.add_argument("--source", default="the model bench")
    parser.add_argument("--work", type=Path, default=ROOT / "build/records/model_sweep")
    parser.add_argument("--output", type=Path, help="rst record to write")
    parser.add_argument("--no-taps", action="store_true")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--from-csv", action="store_true", help="write the record from the last sweep.csv")
    args = parser.parse_args(argv)

    try:
        if args.from_csv:
            rows = read_csv(args.work / "sweep.csv")
        else:
            rows = sweep(packages_in(args.parameters), args.work, not args.no_taps, args.jobs)
            write_csv(rows, args.work / "sweep.csv")
        text = record(rows, args.source, not args.no_taps)
    except (OSError, RecordError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    if args.output:
        args.output.write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
