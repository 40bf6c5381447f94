# ---------------------------------------------------------------------------
# test_layout.py: RT drawn as in the schematic
# ---------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted/core.spice"
SCHEMATIC = ROOT / "build/xschem/core.spice"
SI = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}


def value(text):
    m = re.fullmatch(r"([0-9.]+)(e-?\d+|[unm]?)", text.strip().lower())
    assert m, f"unreadable size {text!r}"
    scale = SI[m.group(2)] if m.group(2) in SI else float("1" + m.group(2))
    return float(m.group(1)) * scale


def rppd_sizes(path, nets):
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing: run make extract"
    found = []
    for line in path.read_text().splitlines():
        tokens = line.split()
        if "rppd" in tokens and {t.lower() for t in tokens[1:3]} == nets:
            params = dict(t.split("=", 1) for t in tokens if "=" in t)
            found.append((value(params["w"]), value(params["l"])))
    assert len(found) == 1, f"{path.name}: {len(found)} rppd between {sorted(nets)}"
    return found[0]


# LVS does not compare resistor bodies (design review R13); needs make extract
def test_rt_size_matches_schematic():
    drawn_w, drawn_l = rppd_sizes(EXTRACTED, {"xbuf_gb", "xbuf_gt"})
    sch_w, sch_l = rppd_sizes(SCHEMATIC, {"gb", "gt"})
    assert abs(drawn_w / sch_w - 1) < 1e-3, f"RT w {drawn_w:g} drawn, {sch_w:g} in the schematic"
    assert abs(drawn_l / sch_l - 1) < 1e-3, f"RT l {drawn_l:g} drawn, {sch_l:g} in the schematic"


def test_value_reads_units():
    assert abs(value("12.7u") / 12.7e-6 - 1) < 1e-12
    assert abs(value("0.5e-6") / 0.5e-6 - 1) < 1e-12
    assert abs(value("13u") / value("12.7u") - 1) > 1e-3
