#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bank_trial.py  every BAND setting on the banked schematic
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "design"))
import measure                                   # noqa: E402
from measure import MeasureError                 # noqa: E402

LIMITS = ROOT / "signoff" / "hinvpolyphase.limits.toml"
TRIAL_SPICE = ROOT / "spice"
CELLS = [ROOT / "spice" / name for name in ("hinv.spice", "replica.spice", "phase_switch.spice", "tap_mux.spice")]
BANKED = ["stage1.spice", "stage2.spice", "stage3.spice", "core.spice", "hinvpolyphase.spice"]
MODELS = "libs.tech/ngspice/models"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

POINTS_PER_DECADE = 100
SWEEP_MARGIN = 1.03
WIDE_SWEEP = "ac dec 40 100k 100meg"
RUN_SECONDS = 1800

# Switching run. A switch counts as conducting from the moment its nmos gate
# passes 20 % of the supply or its pmos gate falls under 80 %, well ahead of
# the threshold at the gate node's level, so the gap is the safe one.
CONDUCT_FRACTION = 0.2
SETTLED_FRACTION = 0.05
EDGE_S = 1e-9
RISE_AT_S = 20e-9
FALL_AT_S = 220e-9
STOP_S = 420e-9
STEP_S = 20e-12


class TrialError(Exception):
    pass


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------

def corner_of(name, limits=LIMITS):
    corners = {item["name"]: item for item in tomllib.loads(Path(limits).read_text()).get("corner", [])}
    if name not in corners:
        raise TrialError(f"corner {name} is not in {limits} (has {', '.join(corners)})")
    return corners[name]


def header(corner, kit_root, options="klu"):
    """The kit's corner sections, as signoff sim writes them."""
    models = Path(kit_root) / MODELS
    process = corner["process"]
    sections = {"res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"), "hbt": corner.get("hbt", "typ")}
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{sections['res']}",
        f".lib {models}/cornerCAP.lib cap_{sections['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{sections['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed=1 {options}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ])


def spiceinit(kit_root):
    osdi = Path(kit_root) / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in OSDI]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    return "\n".join(lines) + "\n"


def includes(spice):
    return [f".include {path}" for path in CELLS + [Path(spice) / name for name in BANKED]]


# ---------------------------------------------------------------------------
# AC deck
# ---------------------------------------------------------------------------

def band_bits(row):
    """band_en of one band table row, bit 0 first."""
    return [int(bit) for element in row for bit in row[element]]


def sweep(band):
    low, high = band
    return f"ac dec {POINTS_PER_DECADE} {low / SWEEP_MARGIN:.6g} {high * SWEEP_MARGIN:.6g}"


def gate_vectors(line):
    """Group and shorting gates (nmos side) of one band line."""
    stage, element, group = line
    return [f"v(xdut.xcore.xstage{stage}.{element}{kind}{group})" for kind in ("g", "s")]


def ac_deck(corner, kit_root, spice, table, bands, lines, wide=False):
    width = len(band_bits(table[0]))
    start = band_bits(table[0])
    bands_in = " ".join(f"band{bit}" for bit in range(width))
    out = [
        "bank_trial: banked stages on the schematic, every BAND setting",
        header(corner, kit_root),
        *includes(spice),
        "",
        "* source impedance, loads and pads as bench/fixture.inc",
        "rs0   s0   in0   1k",
        "rs90  s90  in90  1k",
        "rs180 s180 in180 1k",
        "rs270 s270 in270 1k",
        "rswap swapd swap 100",
        "rsel1 sel1d sel1 100",
        "rsel2 sel2d sel2 100",
        "rsel3 sel3d sel3 100",
        "rtrim0 trim0d trim0 100",
        "rtrim1 trim1d trim1 100",
        "rtrim2 trim2d trim2 100",
        "rtrim3 trim3d trim3 100",
        "xdut in0 in90 in180 in270 out0 out90 out180 out270 pad0 pad90 pad180 pad270",
        f"+ vcm swap sel1 sel2 sel3 trim0 trim1 trim2 trim3 {bands_in} vdd 0 hinvpolyphase",
        "cout0   out0   0 1p",
        "cout90  out90  0 1p",
        "cout180 out180 0 1p",
        "cout270 out270 0 1p",
        "cpad0   pad0   0 10p",
        "cpad90  pad90  0 10p",
        "cpad180 pad180 0 10p",
        "cpad270 pad270 0 10p",
        "",
        "* band lines, setting 0 until the loop sets each",
        *[f"vband{bit} band{bit} 0 {{vdd * {value}}}" for bit, value in enumerate(start)],
        "",
        ".include bench/trim_lines.inc",
        "vsupply vdd 0 {vdd}",
        "vs0   s0   vcm dc 0 ac 1 0",
        "vs90  s90  vcm dc 0 ac 1 -90",
        "vs180 s180 vcm dc 0 ac 1 -180",
        "vs270 s270 vcm dc 0 ac 1 -270",
        "vswap swapd 0 0",
        "vsel1 sel1d 0 0",
        "vsel2 sel2d 0 0",
        "vsel3 sel3d 0 0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        ".include bench/trim_search.inc",
        "setplot const",
        "let band_vdd = @vsupply[dc]",
    ]
    for setting, row in enumerate(table):
        low, high = bands[setting]
        out += ["", f"* setting {setting}, {low / 1e6:g} to {high / 1e6:g} MHz"]
        out += [f"alter vband{bit} dc = band_vdd * {value}" for bit, value in enumerate(band_bits(row))]
        out += ["op", f"echo \"bank trial: gates of setting {setting}\""]
        out += [f"print {' '.join(gate_vectors(line))}" for line in lines]
        out += [sweep(bands[setting]),
                f"wrdata setting{setting}/ac_pos.txt v(out0) v(out90) v(out180) v(out270)",
                "alter @vs90[acphase] = 90",
                "alter @vs270[acphase] = 270",
                sweep(bands[setting]),
                f"wrdata setting{setting}/ac_neg.txt v(out0) v(out90) v(out180) v(out270)",
                "alter @vs90[acphase] = -90",
                "alter @vs270[acphase] = -270"]
        if wide:
            out += [WIDE_SWEEP,
                    f"wrdata setting{setting}/wide/ac_pos.txt v(out0) v(out90) v(out180) v(out270)",
                    "alter @vs90[acphase] = 90",
                    "alter @vs270[acphase] = 270",
                    WIDE_SWEEP,
                    f"wrdata setting{setting}/wide/ac_neg.txt v(out0) v(out90) v(out180) v(out270)",
                    "alter @vs90[acphase] = -90",
                    "alter @vs270[acphase] = -270"]
        out += [f"echo \"bank trial: setting {setting} written\""]
    out += [".endc", ".end", ""]
    return "\n".join(out)


# ---------------------------------------------------------------------------
# Switching deck
# ---------------------------------------------------------------------------

def switching_text(corner, kit_root, spice, stage, element, group, enables, trim_bits):
    enable = f"en_{element}_{group}"
    nodes = [f"{element}g{group}", f"{element}g{group}b", f"{element}s{group}", f"{element}s{group}b"]
    pulse = (f"pulse(0 {{vdd}} {RISE_AT_S:g} {EDGE_S:g} {EDGE_S:g} "
             f"{FALL_AT_S - RISE_AT_S - EDGE_S:g} {2 * STOP_S:g})")
    sources = []
    for name in enables:
        if name == enable:
            sources.append(f"v{name} {name} 0 {pulse}")
        else:
            sources.append(f"v{name} {name} 0 0")
    trims = " ".join(f"trim{bit}" for bit in trim_bits)
    out = [
        "bank_switching: break before make of one group's switches",
        header(corner, kit_root, options="klu method=gear reltol=1e-4"),
        *includes(spice),
        "",
        "vsupply vdd 0 {vdd}",
        "xreplica vcm vdd 0 replica",
        "ra0   vcm a0   1k",
        "ra90  vcm a90  1k",
        "ra180 vcm a180 1k",
        "ra270 vcm a270 1k",
        *[f"vtrim{bit} trim{bit} 0 0" for bit in trim_bits],
        *sources,
        f"xstage a0 a90 a180 a270 y0 y90 y180 y270 {trims}",
        f"+ {' '.join(enables)} vdd 0 stage{stage}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(f"v(xstage.{node})" for node in nodes) + " v(vdd)",
        f"tran {STEP_S:g} {STOP_S:g}",
        "linearize " + " ".join(f"v(xstage.{node})" for node in nodes),
        "wrdata switching.txt " + " ".join(f"v(xstage.{node})" for node in nodes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(out)


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

def run_ngspice(folder, deck, kit_root, timeout=RUN_SECONDS):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit(kit_root))
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    # stderr apart, as ngspice's notes would split the printed values
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, timeout=timeout,
                                capture_output=True, text=True)
    except subprocess.TimeoutExpired:
        raise TrialError(f"{folder}: ngspice ran past {timeout} s") from None
    (folder / "run.log").write_text(result.stdout)
    (folder / "run.err").write_text(result.stderr)
    lines = (result.stdout + result.stderr).splitlines()
    failed = [line for line in lines if re.match(r"\s*error", line, re.IGNORECASE)
              or "simulation(s) aborted" in line or "timestep too small" in line]
    if result.returncode != 0 or failed:
        tail = "\n".join((failed or lines)[-15:])
        raise TrialError(f"{folder}: ngspice exited {result.returncode}\n{tail}")
    return result.stdout


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def trim_code(log):
    codes = re.findall(r"^trim_code = (\S+)\s*$", log, re.MULTILINE)
    if len(codes) != 1:
        raise MeasureError(f"the run log holds {len(codes)} trim codes, expected one")
    value = float(codes[0])
    if value != int(value) or not 0 <= value < 16:
        raise MeasureError(f"trim code {codes[0]} is not one of 0 to 15")
    return int(value)


def gate_levels(log, setting, lines):
    """{band line: (group gate, shorting gate)} printed after a setting's op."""
    marker = f"bank trial: gates of setting {setting}"
    if log.count(marker) != 1:
        raise MeasureError(f"the run log holds the gates of setting {setting} {log.count(marker)} times")
    section = log.split(marker, 1)[1].split("bank trial:", 1)[0]
    values = {name.lower(): float(value) for name, value in
              re.findall(r"^(v\([\w.]+\))\s*=\s*(\S+)\s*$", section, re.MULTILINE)}
    found = {}
    for line in lines:
        names = [name.lower() for name in gate_vectors(line)]
        missing = [name for name in names if name not in values]
        if missing:
            raise MeasureError(f"setting {setting}: no operating point of {', '.join(missing)}")
        found[line] = tuple(values[name] for name in names)
    return found


def check_gates(levels, enables, vdd, setting):
    """Each group switch closed exactly when its line is set, its shorting
    switch open then, both gates within 5 % of a rail."""
    wrong = []
    for line, (gate, short) in levels.items():
        wanted = (vdd, 0.0) if enables[line] else (0.0, vdd)
        if abs(gate - wanted[0]) > SETTLED_FRACTION * vdd or abs(short - wanted[1]) > SETTLED_FRACTION * vdd:
            stage, element, group = line
            wrong.append(f"stage {stage} {element} group {group}: gates {gate:.3f} V and {short:.3f} V, "
                         f"line {'set' if enables[line] else 'clear'}")
    if wrong:
        raise MeasureError(f"setting {setting}: " + "; ".join(wrong))


def band_figures(folder, band):
    """Least image rejection over the band and ripple within it."""
    freq, gain, image = measure.response(folder)
    ratio = image / gain
    points, ratio_band = measure.over_band(freq, ratio, band, "irr")
    irr = -measure.db(ratio_band)
    worst = int(np.argmin(irr))
    _, gain_band = measure.over_band(freq, measure.db(gain), band, "gain")
    return measure.finite({
        "irr_min_db":  float(irr[worst]),
        "irr_min_mhz": float(points[worst] / 1e6),
        "ripple_db":   float(np.max(gain_band) - np.min(gain_band)),
        "gain_db":     float(np.max(gain_band)),
    }, str(folder))


def plot_settings(folder, bands, corner, output):
    """Every setting's response at both signs of frequency, one figure."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for setting, band in enumerate(bands):
        freq, gain, image = measure.response(folder / f"setting{setting}" / "wide")
        line, = axis.semilogx(freq / 1e6, measure.db(gain),
                              label=f"BAND {setting}, {band[0] / 1e6:g} to {band[1] / 1e6:g} MHz")
        axis.semilogx(freq / 1e6, measure.db(image), color=line.get_color(), linestyle="--")
    axis.set_xlabel("|frequency| (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-80, 10)
    axis.set_title(f"BAND settings at {corner}, positive frequency solid, negative dashed "
                   "(schematic)", fontsize=10)
    axis.grid(True, color="0.85")
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def conducting(nmos_gate, pmos_gate, vdd):
    return (nmos_gate > CONDUCT_FRACTION * vdd) | (pmos_gate < (1 - CONDUCT_FRACTION) * vdd)


def switching_figures(path, vdd, element, group, edges=(RISE_AT_S, FALL_AT_S)):
    """Gaps between one switch opening and the other closing at each edge of
    the enable, and the time both conduct. A negative gap is an overlap."""
    waves = measure.Waveforms(path, "time")
    time = waves.scale
    gate = lambda name: waves(f"v(xstage.{element}{name})")
    group_on = conducting(gate(f"g{group}"), gate(f"g{group}b"), vdd)
    short_on = conducting(gate(f"s{group}"), gate(f"s{group}b"), vdd)

    # settled states before each edge and at the end
    checks = [(edges[0], False), (edges[1], True), (time[-1], False)]
    for moment, group_wanted in checks:
        index = int(np.searchsorted(time, moment)) - 1
        if index < 0:
            raise MeasureError(f"{path}: no sample before {moment:g} s")
        if group_on[index] != group_wanted or short_on[index] == group_wanted:
            raise MeasureError(f"{path}: at {moment * 1e9:.1f} ns the group switch is "
                               f"{'on' if group_on[index] else 'off'} and the shorting switch "
                               f"{'on' if short_on[index] else 'off'}")

    step = np.diff(time, append=time[-1])
    figures = {"overlap_ns": float(np.sum(step[group_on & short_on]) * 1e9)}
    for name, edge, breaking, making in (("make", edges[0], short_on, group_on),
                                         ("break", edges[1], group_on, short_on)):
        after = time >= edge
        opened = time[after & ~breaking]
        closed = time[after & making]
        if not len(opened) or not len(closed):
            raise MeasureError(f"{path}: the switches do not change over after {edge * 1e9:.1f} ns")
        figures[f"gap_{name}_ns"] = float((closed[0] - opened[0]) * 1e9)
    return measure.finite(figures, str(path))


def report(corner, code, figures):
    lines = [f"bank trial at {corner}, trim code {code} (setting 0, 27 C, 1.20 V, 2 MHz, swap, tap 3)",
             f"  {'setting':7} {'band MHz':>13} {'least IRR dB':>12} {'at MHz':>7} {'ripple dB':>9} {'gain dB':>8}"]
    for setting, (band, item) in enumerate(figures):
        lines.append(f"  {setting:<7} {band[0] / 1e6:6.2f} {band[1] / 1e6:6.2f} {item['irr_min_db']:12.2f} "
                     f"{item['irr_min_mhz']:7.3f} {item['ripple_db']:9.2f} {item['gain_db']:8.2f}")
    return "\n".join(lines)


def largest_switch(banks):
    """Group with the widest switch, whose gates are the slowest to move."""
    found = max(((bank.stage, bank.element, group.group, group.switch.nmos_um)
                 for bank in banks.values() for group in bank.groups), key=lambda item: item[3])
    return found[:3]


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    import bank_netlist

    parser = argparse.ArgumentParser(description="Run every BAND setting on the banked schematic.")
    parser.add_argument("--corner", default="tt_27C_1v20")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--spice", type=Path, default=TRIAL_SPICE)
    parser.add_argument("--switching", action="store_true", help="also time one group's break before make")
    parser.add_argument("--plot", type=Path, help="also sweep 0.1 to 100 MHz and plot every setting to this PNG")
    options = parser.parse_args(argv)
    kit_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

    try:
        corner = corner_of(options.corner)
        banks = bank_netlist.read_banks()
        table, bands = bank_netlist.read_settings(banks)
        folder = options.out
        for setting in range(len(table)):
            (folder / f"setting{setting}" / "wide").mkdir(parents=True, exist_ok=True)
        lines = sorted(bank_netlist.band_lines(banks), key=bank_netlist.band_lines(banks).get)
        deck = ac_deck(corner, kit_root, options.spice, table, bands, lines, wide=options.plot is not None)
        log = run_ngspice(folder, deck, kit_root)
        code = trim_code(log)
        for setting, row in enumerate(table):
            enables = dict(zip(lines, band_bits(row)))
            check_gates(gate_levels(log, setting, lines), enables, corner["vdd"], setting)
        figures = [(bands[setting], band_figures(folder / f"setting{setting}", bands[setting]))
                   for setting in range(len(table))]
        print(report(options.corner, code, figures))
        print(f"trim_code = {code}")
        for setting, (_, item) in enumerate(figures):
            for name in ("irr_min_db", "ripple_db"):
                print(f"setting{setting}_{name} = {item[name]:.3f}")
        if options.plot is not None:
            plot_settings(folder, bands, options.corner, options.plot)

        if options.switching:
            stage, element, group = largest_switch(banks)
            width = banks[(stage, element)].groups[group].switch.nmos_um
            where = folder / "switching"
            where.mkdir(parents=True, exist_ok=True)
            deck = switching_text(corner, kit_root, options.spice, stage, element, group,
                                  bank_netlist.enable_ports(banks, stage), bank_netlist.trim.STAGE_BITS[stage])
            run_ngspice(where, deck, kit_root)
            timing = switching_figures(where / "switching.txt", corner["vdd"], element, group)
            print(f"switching at {options.corner}: stage {stage} {element.upper()} group {group} "
                  f"({width:.2f} um nmos a phase), conducting above {CONDUCT_FRACTION:.0%} of the gate swing")
            for name, value in timing.items():
                print(f"{name} = {value:.3f}")
    except (TrialError, MeasureError, bank_netlist.BankTableError) as error:
        print(f"Error: bank_trial.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
