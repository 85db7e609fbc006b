#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# devices.py  device count of the core netlist
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

# Kit devices of the core. A MOS card with ng=N counts N devices, as Magic
# extracts one device a finger, so the schematic and the extracted netlist
# give the same count.
DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cap_cmim", "rppd": "rppd"}
KINDS = ("cap_cmim", "rppd", "nmos", "pmos")

# Cards that the extraction adds for the wiring and for floating nets
WIRING = re.compile(r"^[cr]", re.IGNORECASE)


class DevicesError(Exception):
    pass


def cards(text):
    """Lines with their continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise DevicesError(f"continuation with no card: '{stripped}'")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def subcircuits(text):
    """{name: [cards]} of every .subckt."""
    found, current = {}, None
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise DevicesError(f".subckt {words[1]} inside {current}")
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            if current is None:
                raise DevicesError(".ends with no .subckt")
            current = None
        elif current is not None:
            found[current].append(words)
    if current is not None:
        raise DevicesError(f".subckt {current} has no .ends")
    return found


def fingers(words):
    for word in words:
        if word.lower().startswith("ng="):
            try:
                value = int(word[3:])
            except ValueError:
                raise DevicesError(f"{words[0]}: ng reads '{word[3:]}'") from None
            if value < 1:
                raise DevicesError(f"{words[0]}: ng={value}")
            return value
    return 1


def count(text, cell="core"):
    """Devices of cell by kind, through its subcircuits."""
    cells = subcircuits(text)
    if cell not in cells:
        raise DevicesError(f"the netlist holds no subcircuit {cell}")
    totals = dict.fromkeys(KINDS, 0)

    def walk(name, path):
        if name in path:
            raise DevicesError(f"subcircuit {name} instantiates itself")
        for words in cells[name]:
            if WIRING.match(words[0]):
                continue
            if words[0][0].lower() != "x":
                raise DevicesError(f"{name}: card '{' '.join(words)}' is no instance")
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            if model in cells:
                walk(model, path + (name,))
            elif model in DEVICES:
                totals[DEVICES[model]] += fingers(words) if DEVICES[model] in ("nmos", "pmos") else 1
            else:
                raise DevicesError(f"{name}: {words[0]} is a {model}, no device of the core")

    walk(cell, ())
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the devices of the core in a netlist.")
    parser.add_argument("netlist", nargs="?", type=Path, help="default $SIGNOFF_NETLIST")
    options = parser.parse_args(argv)
    path = options.netlist or (Path(os.environ["SIGNOFF_NETLIST"]) if "SIGNOFF_NETLIST" in os.environ else None)
    if path is None:
        print("devices: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        totals = count(path.read_text())
    except (OSError, DevicesError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    if sum(totals.values()) == 0:
        print("devices: the core holds no device", file=sys.stderr)
        return 1
    for kind in KINDS:
        print(f"core_{kind} = {totals[kind]}")
    print(f"core_devices = {sum(totals.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
