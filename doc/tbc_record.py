# ---------------------------------------------------------------------------
# tbc_record.py: TBC variants and their load-step record
# ---------------------------------------------------------------------------

import math
import re
import shutil
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/scirail.toml"
NETLISTS = "build/xschem"
WORK = "build/tbc"
DOC = ROOT / "doc/tbc.md"
RUN = "MG-42"
TARGET = "make tbc-record"
CORNERS = ["tt", "ss_hot"]
# load_step's edges: the step and the release (s)
EDGES = {"vmin": 20e-6, "vmax": 35e-6}
# the sign-off configuration's schematic path, as written there
SCHEMATIC = 'schematic = "build/xschem/{cell}.spice"'
# the TBC as drawn in core: AMPOUT to VBN_BOOST, one line of the netlist
TBC = re.compile(r"^XTBC\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=(\S+)\s+l=(\S+)\s+m=(\d+)\s*$", re.I)

# variant: (title, its TBC line from the drawn line's five fields)
VARIANTS = {
    "designed": ("as designed", lambda a, b, w, l, m: f"XTBC {a} {b} cap_cmim w={w} l={l} m={m}"),
    # no coupling: VBN_BOOST keeps only its own devices' capacitance
    "noc": ("both plates on AMPOUT", lambda a, b, w, l, m: f"XTBC {a} {a} cap_cmim w={w} l={l} m={m}"),
    # four of the drawn unit: area and edge both four times (twice w and l
    # would double the edge only)
    "x4": ("four times the area (m=4)", lambda a, b, w, l, m: f"XTBC {a} {b} cap_cmim w={w} l={l} m={4 * int(m)}"),
}
# load_step's echoed figures: (name, row, unit, format)
FIGURES = [
    ("undershoot_mv", "undershoot", "mV", ".2f"),
    ("overshoot_mv", "release overshoot", "mV", ".2f"),
    ("vg_dip_mv", "VG dip", "mV", ".2f"),
    ("settle_up_us", "settling after the step", "us", ".3f"),
    ("settle_down_us", "settling after the release", "us", ".3f"),
]
# the time of VOUT's minimum and maximum, from the bench's own measures
PEAKS = [
    ("vmin", "undershoot's minimum after the step", "ns", ".1f"),
    ("vmax", "overshoot's maximum after the release", "ns", ".1f"),
]
# a figure as load_step echoes it: "name = number"
ECHOED = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
# a measure as ngspice prints it: "vmin  =  1.0656e+00 at=  2.0009e-05"
MEASURED = re.compile(r"^(vmin|vmax)\s+=\s+(\S+)\s+at=\s+(\S+)$")


def fail(message):
    print(f"tbc_record.py: {message}", file=sys.stderr)
    sys.exit(1)


def tbc_lines(path):
    return [line.strip() for line in path.read_text().splitlines() if line.upper().startswith("XTBC")]


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: {text}: not a number")
    if not math.isfinite(value):
        fail(f"{where}: {text}: not a finite number")
    return value


def variants():
    """build/tbc/VARIANT/: every leaf netlist, core with its TBC line
    replaced, and a copy of the sign-off configuration reading them."""
    source = ROOT / NETLISTS / "core.spice"
    if not source.is_file():
        fail(f"{NETLISTS}/core.spice: no such file (make netlists writes it)")
    lines = source.read_text().splitlines()
    hits = [i for i, line in enumerate(lines) if line.upper().startswith("XTBC")]
    if len(hits) != 1:
        fail(f"{NETLISTS}/core.spice: {len(hits)} TBC lines, one expected")
    match = TBC.match(lines[hits[0]])
    if not match:
        fail(f"{NETLISTS}/core.spice: TBC line not read: {lines[hits[0]]}")
    config = (ROOT / CONFIG).read_text()
    if config.count(SCHEMATIC) != 1:
        fail(f"{CONFIG}: the schematic path {SCHEMATIC} not found once")
    for variant, (_, tbc) in VARIANTS.items():
        folder = ROOT / WORK / variant
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        for netlist in sorted((ROOT / NETLISTS).glob("*.spice")):
            shutil.copy(netlist, folder / netlist.name)
        changed = list(lines)
        changed[hits[0]] = tbc(*match.groups())
        (folder / "core.spice").write_text("\n".join(changed) + "\n")
        # exactly the TBC line differs, and none in the design's copy
        diff = [i for i, (a, b) in enumerate(zip(lines, changed)) if a != b]
        expected = [] if variant == "designed" else hits
        if len(changed) != len(lines) or diff != expected:
            fail(f"{variant}: lines {diff} changed, {expected} expected")
        schematic = SCHEMATIC.replace(NETLISTS, f"{WORK}/{variant}")
        (folder / "scirail.toml").write_text(config.replace(SCHEMATIC, schematic))
        print(f"{WORK}/{variant}: {changed[hits[0]]}")


def figures(variant):
    """One variant's figures by corner, from each corner's run.log; the
    run's netlist must hold the variant's TBC line."""
    made = tbc_lines(ROOT / WORK / variant / "core.spice")
    if len(made) != 1:
        fail(f"{WORK}/{variant}/core.spice: {len(made)} TBC lines, one expected")
    out = {}
    for corner in CORNERS:
        folder = ROOT / WORK / variant / "run/spec/load_step" / corner
        shown = folder.relative_to(ROOT)
        for name in ("run.log", "cells.spice"):
            if not (folder / name).is_file():
                fail(f"{shown}/{name}: no such file")
        ran = tbc_lines(folder / "cells.spice")
        if ran != made:
            fail(f"{shown}/cells.spice: TBC lines {ran}, {made} expected")
        echoed, measured = {}, {}
        for line in (folder / "run.log").read_text().splitlines():
            if match := ECHOED.match(line.strip()):
                echoed.setdefault(match[1], []).append(match[2])
            elif match := MEASURED.match(line.strip()):
                measured.setdefault(match[1], []).append(match[3])
        for name, *_ in FIGURES:
            values = echoed.get(name, [])
            if len(values) != 1:
                fail(f"{shown}/run.log: {name} printed {len(values)} times, once expected")
            out[(corner, name)] = number(values[0], f"{shown}/run.log: {name}")
        for name, *_ in PEAKS:
            values = measured.get(name, [])
            if len(values) != 1:
                fail(f"{shown}/run.log: measure {name} printed {len(values)} times, once expected")
            at = number(values[0], f"{shown}/run.log: {name} at")
            out[(corner, name)] = (at - EDGES[name]) * 1e9
    return out


def change(runs, variant, corner, name):
    """A figure's change from the design to a variant, and in %."""
    base = runs["designed"][(corner, name)]
    delta = runs[variant][(corner, name)] - base
    return delta, 100 * delta / base


def changes(runs, variant, name):
    """A figure's change at each corner, as words."""
    unit = next(u for n, _, u, _ in FIGURES if n == name)
    moved = {c: change(runs, variant, c, name) for c in CORNERS}
    return " and ".join(f"{moved[c][0]:+.2f} {unit} ({moved[c][1]:+.1f} %) at {c}" for c in CORNERS)


def cases(runs, name, form):
    """A figure of the three cases at each corner, as words."""
    unit = next(u for n, _, u, _ in FIGURES if n == name)
    return "; ".join(
        ", ".join(format(runs[v][(c, name)], form) for v in VARIANTS) + f" {unit} at {c}" for c in CORNERS)


def record():
    runs = {v: figures(v) for v in VARIANTS}
    out = [
        f"Generated by doc/tbc_record.py (`{TARGET}`, run {RUN}); do not edit.",
        "",
        "***",
        "# tbc.md: what the transient-boost capacitor contributes",
        "***",
        "",
        "## 1. Conditions",
        "",
        "Bench load_step: 2 to 20 mA at 20 us and back at 35 us, 10 ns edges,",
        "200 pF cap_cmim load, IMON into 20 kOhm and 1 pF, trim code 1000. Every",
        "cell, the core (ea, varbias, buf) and the drawn pass device too, is",
        "simulated as its schematic (--schematic); corners tt and ss_hot. The TBC",
        "is the 26 um x 26 um cap_cmim (1.0 pF) of core from AMPOUT to VBN_BOOST,",
        "the gate of the NMOS bias stage",
        "(M9/M10 in ea, MNTB in buf). Each case is a copy of core's schematic",
        "netlist in which the TBC line alone differs:",
        "",
    ]
    for variant, (title, _) in VARIANTS.items():
        out.append(f"- {title}: `{tbc_lines(ROOT / WORK / variant / 'core.spice')[0]}`")
    out += [
        "",
        "Both plates on AMPOUT removes the coupling and with it the TBC's 1 pF at",
        "VBN_BOOST. Four times the area is four of the drawn unit (m=4) rather than",
        "twice w and l, so that area and edge both scale by four.",
        "",
        f"Run {RUN} is `{TARGET}`: the three copies, load_step at both corners for",
        "each (six simulations, fixed seeds), then this document from the six",
        "runs' logs.",
        "",
        "## 2. Results",
        "",
        "Settling is the time from the edge to the first sample after the last one",
        "outside +-0.5 % of the settled VOUT (6 mV). The peak times are those of",
        "load_step's own minimum and maximum measures, from the edge.",
        "",
    ]
    for number_, corner in enumerate(CORNERS, 1):
        out += [f"### 2.{number_} {corner} (run {RUN})", ""]
        out.append("| Figure | Unit | " + " | ".join(t for t, _ in VARIANTS.values()) + " |")
        out.append("|---|---|" + "---|" * len(VARIANTS))
        for name, row, unit, form in FIGURES + PEAKS:
            cells = " | ".join(format(runs[v][(corner, name)], form) for v in VARIANTS)
            out.append(f"| {row} | {unit} | {cells} |")
        out.append("")
    # the largest change of the undershoot or the VG dip, against 1 %
    step = max(abs(change(runs, v, c, n)[1]) for v in ("noc", "x4") for c in CORNERS
               for n in ("undershoot_mv", "vg_dip_mv"))
    step_words = "less than 1 %" if step < 1 else f"up to {step:.1f} %"
    peak = max(runs[v][(c, "vmin")] for v in VARIANTS for c in CORNERS)
    # settling's widest ratio between two cases at one corner
    ratio = max(max(runs[v][(c, n)] for v in VARIANTS) / min(runs[v][(c, n)] for v in VARIANTS)
                for c in CORNERS for n in ("settle_up_us", "settle_down_us"))
    paragraphs = [
        f"On the step the TBC moves the undershoot and the VG dip by {step_words}:"
        f" without the coupling the undershoot changes by {changes(runs, 'noc', 'undershoot_mv')},"
        f" with four times the area by {changes(runs, 'x4', 'undershoot_mv')}."
        f" The minimum comes within {peak:.1f} ns of the edge in every case.",
        f"At the release the overshoot without the coupling changes by"
        f" {changes(runs, 'noc', 'overshoot_mv')}; with four times the area by"
        f" {changes(runs, 'x4', 'overshoot_mv')}.",
        "Settling (as designed, both plates on AMPOUT, four times the area) after"
        f" the step is {cases(runs, 'settle_up_us', '.3f')}; after the release"
        f" {cases(runs, 'settle_down_us', '.3f')}: up to {ratio:.1f} times apart"
        " between two cases at one corner. Settling is the last crossing of a"
        " 6 mV band, so it jumps where a rebound or a tail just stays inside the"
        " band or just leaves it. load_step prints no other figure of the"
        " recovery between the peak and settling, so this record shows the TBC's"
        " part in the recovery through settling alone.",
    ]
    out += ["## 3. Reading", ""]
    for paragraph in paragraphs:
        out += textwrap.wrap(paragraph, 78) + [""]
    DOC.write_text("\n".join(out))
    print(f"wrote doc/tbc.md (run {RUN})")


if __name__ == "__main__":
    steps = {"variants": variants, "record": record}
    if len(sys.argv) != 2 or sys.argv[1] not in steps:
        fail("usage: tbc_record.py variants|record")
    steps[sys.argv[1]]()
