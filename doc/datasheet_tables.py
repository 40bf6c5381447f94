# ---------------------------------------------------------------------------
# datasheet_tables.py: electrical characteristics table from sign-off values
# ---------------------------------------------------------------------------

import csv
import math
import os
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the locked rows and corners, then the project's own rows
DEFAULT_LIMITS = [ROOT / "signoff/scirail.limits.toml", ROOT / "signoff/scirail.toml"]
# spec/values.csv as signoff run and signoff sim write it
COLUMNS = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"
NAME = re.compile(r"[a-z][a-z0-9_]*")
CONDITION = re.compile(r"[a-z][a-z0-9_]*=\S+")


class TableError(Exception):
    pass


def shown(path):
    """A path as printed: relative to the repository where inside it, else
    as given."""
    path = Path(path)
    if not path.is_absolute():
        return str(path)
    for full in (Path(os.path.normpath(path)), path.resolve()):
        if full.is_relative_to(ROOT):
            return str(full.relative_to(ROOT))
    return str(path)


def is_number(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def read_limits(paths):
    """Rows and corners of the limits files, by name."""
    rows, corners = {}, set()
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{shown(path)}: no such file")
        try:
            config = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
            raise TableError(f"{shown(path)}: {err}") from None
        for corner in config.get("corner", []):
            if not isinstance(corner.get("name"), str):
                raise TableError(f"{shown(path)}: a [[corner]] has no name")
            corners.add(corner["name"])
        for row in config.get("spec", []):
            if not isinstance(row.get("name"), str):
                raise TableError(f"{shown(path)}: a [[spec]] row has no name")
            if "min" not in row and "max" not in row:
                raise TableError(f"{shown(path)}: row {row['name']} has no limit")
            for side in ("min", "max"):
                if side in row and not is_number(row[side]):
                    raise TableError(f"{shown(path)}: row {row['name']}: "
                                     f"{side} {row[side]!r} is no number")
            if row.get("min", -math.inf) > row.get("max", math.inf):
                raise TableError(f"{shown(path)}: row {row['name']}: min above max")
            if row["name"] in rows:
                raise TableError(f"{shown(path)}: row {row['name']} twice")
            rows[row["name"]] = row
    if not rows:
        raise TableError("no [[spec]] row in " + ", ".join(map(shown, paths)))
    return rows, corners


def parse_where(where, corners):
    """'ss_hot iload=0.02', 'tt sample 29': corner, sample or None."""
    tokens = where.split()
    if not tokens or tokens[0] not in corners:
        raise TableError(f"where {where!r}: no known corner first")
    sample, rest = None, tokens[1:]
    while rest:
        if rest[0] == "sample" and len(rest) > 1 and rest[1].isdigit():
            sample, rest = int(rest[1]), rest[2:]
        elif CONDITION.fullmatch(rest[0]):
            rest = rest[1:]
        else:
            raise TableError(f"where {where!r}: {rest[0]!r} unread")
    return tokens[0], sample


def read_values(path, rows, corners):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{shown(path)}: no such file (run the sign-off first)")
    try:
        with path.open(newline="", encoding="utf-8") as f:
            lines = list(csv.reader(f))
    except (UnicodeDecodeError, csv.Error) as err:
        raise TableError(f"{shown(path)}: {err}") from None
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{shown(path)}: header is not {','.join(COLUMNS)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        where = f"{shown(path)}, line {number}"
        if not line:
            continue
        if len(line) != len(COLUMNS):
            raise TableError(f"{where}: {len(line)} fields, not {len(COLUMNS)}")
        entry = dict(zip(COLUMNS, (field.strip() for field in line)))
        if entry["row"] not in rows:
            raise TableError(f"{where}: row {entry['row']!r} is in no limits file")
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise TableError(f"{where}: value {entry['value']!r} is no number") from None
        if not math.isfinite(entry["value"]):
            raise TableError(f"{where}: value {entry['value']!r} is not finite")
        try:
            entry["corner"], entry["sample"] = parse_where(entry["where"], corners)
        except TableError as err:
            raise TableError(f"{where}: {err}") from None
        unit = rows[entry["row"]].get("unit", "")
        if entry["unit"] != unit:
            raise TableError(f"{where}: unit {entry['unit']!r}, the row's is {unit!r}")
        if not NAME.fullmatch(entry["netlist"]):
            raise TableError(f"{where}: netlist {entry['netlist']!r} unread")
        values.append(entry)
    if not values:
        raise TableError(f"{shown(path)}: no values")
    return values


def number(x):
    return f"{x:.5g}"


def limit_words(row):
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}"
    if "max" in row:
        return f"at most {number(row['max'])}"
    return f"at least {number(row['min'])}"


def margin(row, entry):
    """Distance inside the limit; below 0 past it."""
    m = []
    if "max" in row:
        m.append(row["max"] - entry["value"])
    if "min" in row:
        m.append(entry["value"] - row["min"])
    return min(m)


def worst(row, entries):
    """The entry nearest to failing its limit (or furthest past it)."""
    return min(entries, key=lambda e: margin(row, e))


def typical(entries):
    """tt: the mean of the samples where there are samples; else the tt
    value, or the range of the tt values over the row's conditions."""
    tt = [e for e in entries if e["corner"] == TYPICAL]
    samples = [e["value"] for e in tt if e["sample"] is not None]
    if samples:
        return f"{number(statistics.fmean(samples))} (mean of {len(samples)})"
    plain = sorted(e["value"] for e in tt)
    if not plain:
        return ""
    if plain[0] == plain[-1]:
        return number(plain[0])
    return f"{number(plain[0])} to {number(plain[-1])}"


def table(rows, values):
    lines = ["| Parameter | Limit | Least | Typical | Worst | Unit | Netlist |",
             "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        entries = [e for e in values if e["row"] == name]
        about = row.get("about", name).replace("|", "\\|")
        unit = row.get("unit", "")
        if not entries:
            lines.append(f"| {about} | {limit_words(row)} | | | not measured | {unit} | |")
            continue
        least = min(e["value"] for e in entries)
        w = worst(row, entries)
        past = ", past the limit" if margin(row, w) < 0 else ""
        netlists = ", ".join(sorted({e["netlist"] for e in entries}))
        lines.append(f"| {about} | {limit_words(row)} | {number(least)} | "
                     f"{typical(entries)} | {number(w['value'])} ({w['where']}){past} | "
                     f"{unit} | {netlists} |")
    return "\n".join(lines)


def main(argv):
    # LIMITS_TOML: default the locked limits and signoff/scirail.toml
    if len(argv) < 2:
        print("usage: python3 doc/datasheet_tables.py VALUES_CSV [LIMITS_TOML ...]",
              file=sys.stderr)
        return 2
    try:
        rows, corners = read_limits(argv[2:] or DEFAULT_LIMITS)
        values = read_values(argv[1], rows, corners)
    except TableError as err:
        print(f"datasheet_tables.py: {err}", file=sys.stderr)
        return 1
    print(f"Generated by doc/datasheet_tables.py from {shown(argv[1])}; do not edit.\n")
    print(table(rows, values))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
