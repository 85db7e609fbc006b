#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loops.py  loop gain of every inverter, broken at its gate
# ---------------------------------------------------------------------------
# ngspice 45 places .probe sources on top-level instances only, so the loops
# are broken in a copy of the cells netlist that this bench writes into its
# run folder. The gates on each inverter's input net move to a node of their
# own, joined to the input net by a zero-volt source, and a zero-ampere
# source sits on the input net. The product netlist is left as it is.

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PHASES = (0, 90, 180, 270)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
BAND_SETTINGS = range(5)
CORE_PATH = "xdut.xcore"
REPLICA_PATH = "xdut.xreplica"


class LoopsError(Exception):
    pass


# ---------------------------------------------------------------------------
# Netlist copy with the loops opened
# ---------------------------------------------------------------------------
# Each loop is found by its inverter's input net, in whatever form the core
# takes: hinv instances inside the stage subcircuits of the schematic, or
# the fingers of the flat extracted core, whose nets are named xstageK_nP.
# Every gate on that net moves to the break node.

def logical_lines(netlist):
    """Cards with continuations joined, comments and blank lines kept apart."""
    cards = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and cards and cards[-1][0]:
            cards[-1][1].extend(raw[1:].split())
        else:
            words = raw.split()
            is_card = bool(words) and not raw.lstrip().startswith("*")
            cards.append([is_card, words if is_card else [raw]])
    return cards


def positional(words):
    return [word for word in words if "=" not in word]


def parameter(words, key, default):
    for word in words:
        name, _, value = word.partition("=")
        if name.lower() == key:
            try:
                return int(float(value))
            except ValueError:
                raise LoopsError(f"{key}={value} is not a count in '{' '.join(words)}'") from None
    return default


def is_mos(words):
    nodes = positional(words)
    return words[0][0].lower() in "xm" and len(nodes) == 6 and nodes[-1].lower() in MOS_MODELS


class Netlist:
    def __init__(self, text):
        self.cards = logical_lines(text)
        self.subckts = {}
        current = None
        for index, (is_card, words) in enumerate(self.cards):
            if not is_card:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                self.subckts[current] = {"start": index, "ports": [w.lower() for w in positional(words)[2:]]}
            elif keyword == ".ends" and current:
                self.subckts[current]["end"] = index
                current = None

    def lines(self, subckt):
        span = self.subckts[subckt]
        for index in range(span["start"] + 1, span["end"]):
            if self.cards[index][0]:
                yield index, self.cards[index][1]

    def instances(self, subckt):
        for index, words in self.lines(subckt):
            nodes = positional(words)
            if words[0][0].lower() == "x" and not is_mos(words):
                yield index, words[0].lower(), [n.lower() for n in nodes[1:-1]], nodes[-1].lower()

    def inverter_fingers(self):
        """Fingers of hinv that its input drives, the count every loop must hold."""
        if "hinv" not in self.subckts:
            raise LoopsError("the netlist holds no hinv subcircuit, so the finger count is unknown")
        port = self.subckts["hinv"]["ports"][0]
        count = sum(parameter(words, "ng", 1) * parameter(words, "m", 1)
                    for _, words in self.lines("hinv")
                    if is_mos(words) and positional(words)[2].lower() == port)
        if count == 0:
            raise LoopsError("hinv has no device gated by its input")
        return count

    def gates_on(self, subckt, net, inverter):
        """(card index, word index, fingers) of every gate on net in subckt."""
        found = []
        for index, words in self.lines(subckt):
            nodes = [word.lower() for word in positional(words)]
            if is_mos(words) and nodes[2] == net:
                fingers = parameter(words, "ng", 1) * parameter(words, "m", 1)
                found.append((index, words.index(positional(words)[2]), fingers))
            elif nodes[0][0] == "x" and nodes[-1] == "hinv" and len(nodes) == 6 and nodes[1] == net:
                found.append((index, 1, inverter))
        return found


def locate(netlist, stage, phase):
    """Subcircuit, instance path and net of one stage inverter's input."""
    if "core" not in netlist.subckts:
        raise LoopsError("the netlist holds no core subcircuit")
    flat = f"xstage{stage}_n{phase}"
    if any(True for _ in netlist.gates_on("core", flat, 0)):
        return "core", CORE_PATH, flat
    for _, name, _, model in netlist.instances("core"):
        if name == f"xstage{stage}" and model in netlist.subckts:
            return model, f"{CORE_PATH}.{name}", f"n{phase}"
    raise LoopsError(f"stage {stage} phase {phase}: no gate on {flat} and no instance xstage{stage}")


def open_loops(text):
    """Return the netlist with every inverter gate brought out to a break."""
    netlist = Netlist(text)
    inverter = netlist.inverter_fingers()
    places = [(f"stage{stage}_{phase}",) + locate(netlist, stage, phase)
              for stage in (1, 2, 3) for phase in PHASES]
    if "replica" not in netlist.subckts:
        raise LoopsError("the netlist holds no replica subcircuit")
    places.append(("replica", "replica", REPLICA_PATH, "vcm"))
    top_nets = {"vcm": "vcm"}

    breaks, added = [], {}
    for name, subckt, path, net in places:
        gates = netlist.gates_on(subckt, net, inverter)
        fingers = sum(count for _, _, count in gates)
        if fingers != inverter:
            raise LoopsError(f"loop {name}: {fingers} fingers on {net} in {subckt}, expected {inverter}")
        for index, position, _ in gates:
            netlist.cards[index][1][position] = f"brk_{name}"
        added.setdefault(subckt, []).extend([f"vbrk_{name} brk_{name} {net} dc 0 ac 0",
                                             f"ibrk_{name} 0 {net} dc 0 ac 0"])
        # a port of the replica is probed by its name at the top level
        node = top_nets[net] if net in netlist.subckts[subckt]["ports"] else f"{path}.{net}"
        breaks.append((name, path, node))

    out = []
    ends = {netlist.subckts[subckt]["end"]: lines for subckt, lines in added.items()}
    for index, (is_card, words) in enumerate(netlist.cards):
        out.extend(ends.get(index, []))
        out.append(" ".join(words) if is_card else words[0])
    return "\n".join(out) + "\n", breaks


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def control(breaks, vdd, settings=None):
    """ngspice commands: a voltage and a current injection per loop, in each
    BAND setting when settings are given (loop_settingN_NAME.txt)."""
    cmds = ["set wr_singlescale", "set wr_vecnames"]
    if settings is None:
        return cmds + injections(breaks, vdd, "")

    # The band lines move by alter (bench/band_set.inc), which keeps the
    # code found and every other level of the circuit.
    for setting in settings:
        cmds += ["setplot const", f"let band_now = {setting}", ".include bench/band_set.inc"]
        cmds += injections(breaks, vdd, f"setting{setting}_")
    return cmds


def injections(breaks, vdd, prefix):
    cmds = []
    for name, path, ret in breaks:
        vsrc = f"v.{path}.vbrk_{name}"
        isrc = f"i.{path}.ibrk_{name}"
        gate = f"{path}.brk_{name}"

        # pads on the stage under test, the last stage for the replica
        stage = int(name[5]) if name.startswith("stage") else 3
        for sel in (1, 2, 3):
            level = vdd if sel == stage else 0
            cmds.append(f"alter vsel{sel} dc = {level}")

        cmds += [f"alter @{vsrc}[acmag] = 1",
                 f"alter @{isrc}[acmag] = 0",
                 "ac dec 20 100k 10g",
                 f"let tv = -v({ret}) / v({gate})",
                 "set voltage_plot = $curplot"]

        cmds += [f"alter @{vsrc}[acmag] = 0",
                 f"alter @{isrc}[acmag] = 1",
                 "ac dec 20 100k 10g",
                 f"let ti = -(1 + i({vsrc})) / i({vsrc})",
                 "let tv = {$voltage_plot}.tv",
                 f"wrdata loop_{prefix}{name}.txt tv ti",
                 f"alter @{isrc}[acmag] = 0"]

        # Every node of every sweep stays in memory until destroyed, which
        # took 13 GB over five settings.
        cmds.append("destroy all")

    return cmds


def deck(header, cells, breaks, vdd):
    lines = ["loops: inverter loop gains",
             f".include {header}",
             f".include {cells}",
             ".include bench/fixture.inc",
             ".include bench/trim_lines.inc",
             ".include bench/band_lines.inc",
             "",
             "vsupply vdd 0 {vdd}",
             "vs0   s0   vcm dc 0 ac 0 0",
             "vs90  s90  vcm dc 0 ac 0 -90",
             "vs180 s180 vcm dc 0 ac 0 -180",
             "vs270 s270 vcm dc 0 ac 0 -270",
             "vswap swapd 0 0",
             "vsel1 sel1d 0 0",
             "vsel2 sel2d 0 0",
             "vsel3 sel3d 0 0",
             "",
             ".control",
             ".include bench/trim_search.inc"]
    lines += control(breaks, vdd, BAND_SETTINGS)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spiceinit():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    text = kit.read_text()
    return text + f"\nset num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n"


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"loops: {missing} is not set", file=sys.stderr)
        return 2

    try:
        cells, breaks = open_loops(netlist.read_text())
    except (OSError, LoopsError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1

    (folder / "loops_cells.spice").write_text(cells)
    (folder / "loops.sp").write_text(deck(header, folder / "loops_cells.spice", breaks, vdd))
    (folder / ".spiceinit").write_text(spiceinit())
    for old in folder.glob("loop_*.txt"):
        old.unlink()

    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "loops.sp"], cwd=folder, env=env,
                         capture_output=True, text=True)
    (folder / "loops.log").write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if line.lower().startswith("error")]
    if run.returncode != 0 or errors:
        print(f"loops: ngspice failed, see {folder / 'loops.log'}", file=sys.stderr)
        for line in errors[:5]:
            print(line, file=sys.stderr)
        return 1

    codes = [line for line in run.stdout.splitlines() if line.startswith("trim_code = ")]
    if len(codes) != 1:
        print(f"loops: {len(codes)} trim codes in {folder / 'loops.log'}, expected one", file=sys.stderr)
        return 1
    print(codes[0], flush=True)

    expected = {f"loop_setting{setting}_{name}.txt" for setting in BAND_SETTINGS for name, _, _ in breaks}
    written = {path.name for path in folder.glob("loop_*.txt")}
    if written != expected:
        missing = sorted(expected - written)
        print(f"loops: {len(written & expected)} of {len(expected)} loop files written"
              + (f", none of {' '.join(missing[:3])}" if missing else "")
              + (f", others {' '.join(sorted(written - expected)[:3])}" if written - expected else ""),
              file=sys.stderr)
        return 1

    figures = subprocess.run([sys.executable, str(ROOT / "bench/measure.py"), "loops", str(folder)])
    return figures.returncode


if __name__ == "__main__":
    sys.exit(main())
