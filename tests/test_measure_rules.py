# ---------------------------------------------------------------------------
# test_measure_rules.py: layout/measure_rules.py on typed-out cases
# ---------------------------------------------------------------------------

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "layout" / "measure_rules.py"
CASES = sorted((REPO / "tests" / "cases").glob("*.txt"))
TOP = "core"

_spec = importlib.util.spec_from_file_location("measure_rules", SCRIPT)
measure_rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure_rules)


# a case, one item a line, lengths in um:
#   LAYER x1 y1 x2 y2    a rectangle on a kit layer, by its name in the kit's
#                        layer properties (e.g. Activ.drawing)
#   expect NAME VALUE    NAME = VALUE must be printed
#   absent NAME          NAME must not be printed
def read_case(path):
    boxes, expect, absent = [], {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "expect" and len(words) == 3:
            expect[words[1]] = words[2]
        elif words[0] == "absent" and len(words) == 2:
            absent.append(words[1])
        elif len(words) == 5:
            boxes.append((words[0], [float(w) for w in words[1:]]))
        else:
            raise ValueError(f"{path.name}:{number}: cannot read {line!r}")
    assert expect, f"{path.name} expects nothing"
    return boxes, expect, absent


def write_gds(boxes, path):
    numbers = measure_rules.layer_map(os.environ["PDK_ROOT"])
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    for name, (x1, y1, x2, y2) in boxes:
        cell.shapes(layout.layer(*numbers[name])).insert(kdb.DBox(x1, y1, x2, y2))
    layout.write(str(path))


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=300, env=env)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, sep, value = line.partition(" = ")
        assert sep and name and value, f"unparsed line {line!r}"
        assert name not in out, f"{name} printed twice"
        out[name] = value
    return out


@pytest.mark.parametrize("case", CASES, ids=[c.stem for c in CASES])
def test_case(case, tmp_path):
    boxes, expect, absent = read_case(case)
    gds = tmp_path / "case.gds"
    write_gds(boxes, gds)
    result = run(gds, TOP)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    for name, want in expect.items():
        assert name in got, f"{name} not printed"
        value, want = float(got[name]), float(want)
        if math.isinf(want):
            assert value == want, name
        elif name.endswith("_um"):
            tol = 0.01 if name == "lu_b_max_distance_um" else 0.0005
            assert value == pytest.approx(want, abs=tol), name
        else:
            assert got[name] == str(int(want)), name
    for name in absent:
        assert name not in got, f"{name} printed for {case.stem}"


def test_kit_layer_numbers():
    numbers = measure_rules.layer_map(os.environ["PDK_ROOT"])
    assert numbers["Activ.drawing"] == (1, 0)
    assert numbers["NWell.drawing"] == (31, 0)
    assert numbers["pSD.drawing"] == (14, 0)
    assert numbers["Metal1.drawing"] == (8, 0)
    assert numbers["Metal2.drawing"] == (10, 0)
    assert numbers["Metal3.drawing"] == (30, 0)
    assert numbers["Metal4.drawing"] == (50, 0)
    assert numbers["Metal5.drawing"] == (67, 0)
    assert numbers["TopMetal2.drawing"] == (134, 0)


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure_rules" in result.stderr


def test_missing_gds(tmp_path):
    assert_fails(run(tmp_path / "none.gds", TOP))


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream\n" + bytes(range(256)) * 4)
    assert_fails(run(gds, TOP))


def test_garbled_after_header(tmp_path):
    gds = tmp_path / "cut.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff\x13\x07" * 100)
    assert_fails(run(gds, TOP))


def test_missing_top_cell(tmp_path):
    gds = tmp_path / "case.gds"
    write_gds([("Metal1.drawing", [0, 0, 1, 5])], gds)
    assert_fails(run(gds, "nocell"))


def test_unresolved_layer_map(tmp_path):
    gds = tmp_path / "case.gds"
    write_gds([("Metal1.drawing", [0, 0, 1, 5])], gds)
    (tmp_path / "nokit").mkdir()
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    assert_fails(run(gds, TOP, env=env))
