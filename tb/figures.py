#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# figures.py  one count from an Icarus log of the logic bench
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path


class FigureError(Exception):
    pass


def figure(text, name):
    """The count printed as 'NAME = N' on exactly one line of text."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise FigureError(f"no line '{name} = N'")
    if len(lines) > 1:
        raise FigureError(f"{len(lines)} lines '{name} = N', expected one")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise FigureError(f"'{lines[0]}' is not a count")
    return int(match[1])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print one count of a logic bench log as 'NAME = N'.")
    parser.add_argument("log", type=Path)
    parser.add_argument("name")
    options = parser.parse_args(arguments)
    try:
        value = figure(options.log.read_text(errors="replace"), options.name)
    except OSError as error:
        print(f"figures.py: cannot read {options.log}: {error.strerror}", file=sys.stderr)
        return 2
    except FigureError as error:
        print(f"figures.py: {options.log}: {error}", file=sys.stderr)
        return 2
    print(f"{options.name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
