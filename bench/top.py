#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# top.py  trim search, then the whole circuit with ppf_ctrl
# ---------------------------------------------------------------------------
# The search is an AC deck of one frequency point a code (bench/top_search.sp),
# because a search through the controller would take about 100 us of
# transient. The transient (bench/top.sp) then writes the code found through
# the controller, right after reset, and reads every tap at the pads. It then
# writes BAND 2 and reads tap 3 again, after the datasheet's 8 us wait.
# A wrong readback or tap prints irr_db = failed and exits 0, so a planted
# fault shows as a failing figure; a broken simulation exits 1.

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from frames import BAND_READ  # noqa: E402
from loops import spiceinit   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODE = re.compile(r"^trim_code = (\d+)$")


class TopError(Exception):
    pass


def compose(deck, header, netlist, replace=()):
    """A bench deck with the run's header and cells, includes renamed."""
    lines = deck.read_text().splitlines()
    body = "\n".join(lines[1:])
    for old, new in replace:
        if old not in body:
            raise TopError(f"{deck} has no {old}")
        body = body.replace(old, new)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def simulate(folder, deck, env):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True, text=True)
    log = folder / (Path(deck).stem + ".log")
    log.write_text(result.stdout + result.stderr)
    broken = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or broken:
        raise TopError(f"ngspice {deck} failed, see {log}: " + (broken[0] if broken else f"exit {result.returncode}"))
    return result.stdout


def trim_code(output):
    """The one code that bench/trim_search.inc printed."""
    codes = [int(match.group(1)) for match in map(CODE.match, output.splitlines()) if match]
    if len(codes) != 1 or not 0 <= codes[0] <= 15:
        raise TopError(f"the search printed codes {codes}, expected one from 0 to 15")
    return codes[0]


def tool(arguments, allowed=(0,)):
    result = subprocess.run([sys.executable, *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode not in allowed:
        raise TopError(f"{' '.join(arguments)} exited {result.returncode}: {result.stderr.strip()}")
    return result.stdout


def post(folder, vdd, table):
    """Readback, windows and the figure of a finished transient, printed."""
    readback = tool(["bench/frames.py", "check", str(folder), "--vdd", str(vdd), "--table", str(table)],
                    allowed=(0, 1))
    print(readback, end="", flush=True)
    errors = re.search(r"^readback_errors = (\d+)$", readback, re.MULTILINE)
    if not errors:
        raise TopError("frames.py check printed no readback count")
    windows = table_windows(table, "--window")
    windows += table_windows(table, "--band-window", ["--band", str(BAND_READ)])
    print(tool(["bench/measure.py", "top", str(folder), "--readback-errors", errors.group(1), *windows]),
          end="", flush=True)


def table_windows(table, option, band=()):
    """measure.py options of the windows that frames.py lists for a BAND setting."""
    found = []
    for line in tool(["bench/frames.py", "windows", "--table", str(table), *band]).splitlines():
        fields = line.split()
        if len(fields) != 4:
            raise TopError(f"garbled window line {line!r}")
        found += [option, *fields]
    if not found:
        raise TopError(f"frames.py windows {' '.join(band)} printed no window")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description="trim search, then the whole circuit with ppf_ctrl")
    parser.add_argument("--post", type=Path, metavar="RUN_DIR",
                        help="judge a finished run folder only (sdo.txt, top.txt, top_frames.csv)")
    options = parser.parse_args(arguments)
    if options.post is not None:
        try:
            post(options.post, os.environ["SIGNOFF_VDD"], options.post / "top_frames.csv")
        except KeyError:
            print("top: SIGNOFF_VDD is not set", file=sys.stderr)
            return 2
        except (OSError, TopError) as error:
            print(f"top: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = os.environ["SIGNOFF_VDD"]
    except KeyError as missing:
        print(f"top: {missing} is not set", file=sys.stderr)
        return 2

    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        (folder / ".spiceinit").write_text(spiceinit())

        # search
        (folder / "top_search.sp").write_text(compose(ROOT / "bench/top_search.sp", header, netlist))
        code = trim_code(simulate(folder, "top_search.sp", env))
        print(f"trim_code = {code}", flush=True)

        # frames with the code, controller with its path
        frames, table = folder / "top_frames.inc", folder / "top_frames.csv"
        tool(["bench/frames.py", "write", "--trim", str(code), "--include", str(frames), "--table", str(table)])
        cosim = folder / "ppf_ctrl_cosim.spice"
        cosim.write_text((ROOT / "spice/ppf_ctrl_cosim.spice").read_text().replace("$ROOT", str(ROOT)))

        # transient
        deck = compose(ROOT / "bench/top.sp", header, netlist,
                       [(".include spice/ppf_ctrl_cosim.spice", f".include {cosim}"),
                        (".include bench/top_frames.inc", f".include {frames}")])
        (folder / "top.sp").write_text(deck)
        simulate(folder, "top.sp", env)

        post(folder, vdd, table)
    except (OSError, TopError) as error:
        print(f"top: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
