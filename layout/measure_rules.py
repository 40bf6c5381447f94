# ---------------------------------------------------------------------------
# measure_rules.py: latch-up and wide-line spacing measured on a GDS
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ET

import klayout.db as kdb

# rules as SG13G2 Layout Rules and the kit's KLayout DRC deck; layer numbers
# from the KLayout layer properties, by name; rule values from the deck's
# default rule table, which wins over the pycell table on a clash, so these
# are the values the deck checks
KIT_TECH = "ihp-sg13g2/libs.tech/klayout/tech"
LAYER_PROPS = KIT_TECH + "/sg13g2.lyp"
RULE_TABLE = KIT_TECH + "/drc/rule_decks/sg13g2_tech_default.json"

LAYERS = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
    "ind": "IND.drawing",
    "m1": "Metal1.drawing",
    "m2": "Metal2.drawing",
    "m3": "Metal3.drawing",
    "m4": "Metal4.drawing",
    "m5": "Metal5.drawing",
    "tm2": "TopMetal2.drawing",
}

# wide-line rules: (prefix, layer, kit key of the space; KEY_w the width,
# KEY_cr the parallel run)
# M1.e, M1.f: 5.16 Metal1; Mn.e, Mn.f: 5.17 Metaln; TM2.bR: 5.25 TopMetal2
# (recommended, not checked within IND)
WIDE_RULES = [("m1_e", "m1", "M1_e"), ("m1_f", "m1", "M1_f")]
for _n in (2, 3, 4, 5):
    WIDE_RULES += [(f"m{_n}_e", f"m{_n}", "Mn_e"), (f"m{_n}_f", f"m{_n}", "Mn_f")]
WIDE_RULES.append(("tm2_br", "tm2", "TM2_bR"))

DISK_SIDES = 128
GDS_HEADER = b"\x00\x06\x00\x02"


class MeasureError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    return root


def layer_map(root):
    path = os.path.join(root, LAYER_PROPS)
    try:
        tree = ET.parse(path)
    except (OSError, ET.ParseError) as err:
        raise MeasureError(f"layer map {path}: {err}") from err
    found = {}
    for prop in tree.iter("properties"):
        name = prop.findtext("name")
        m = re.match(r"\s*(\d+)/(\d+)", prop.findtext("source") or "")
        if not (name and m):
            continue
        ld = (int(m.group(1)), int(m.group(2)))
        if found.setdefault(name, ld) != ld:
            raise MeasureError(f"layer map {path}: {name} is both {found[name]} and {ld}")
    missing = [n for n in LAYERS.values() if n not in found]
    if missing:
        raise MeasureError(f"layer map {path} lacks {', '.join(missing)}")
    return found


def kit_layers(root):
    found = layer_map(root)
    return {key: found[name] for key, name in LAYERS.items()}


def kit_rules(root):
    path = os.path.join(root, RULE_TABLE)
    try:
        with open(path, encoding="utf-8") as f:
            table = json.load(f)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise MeasureError(f"rule table {path}: {err}") from err
    keys = ["LU_b"]
    for _, _, key in WIDE_RULES:
        keys += [key, key + "_w", key + "_cr"]
    rules = {}
    for key in keys:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"rule table {path}: {key} is {value!r}")
        rules[key] = float(value)
    return rules


def read_layout(gds, top):
    try:
        with open(gds, "rb") as f:
            head = f.read(4)
    except OSError as err:
        raise MeasureError(f"cannot read {gds}: {err}") from err
    if head != GDS_HEADER:
        raise MeasureError(f"{gds} is not a GDSII stream")
    layout = kdb.Layout()
    # the reader's warnings go to stdout: sent to stderr, stdout holds figures only
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(gds)
    except RuntimeError as err:
        raise MeasureError(f"cannot read {gds}: {err}") from err
    finally:
        os.dup2(saved, 1)
        os.close(saved)
    cell = layout.cell(top)
    if cell is None:
        raise MeasureError(f"{gds} has no cell {top}")
    return layout, cell


def flat(layout, cell, ld):
    index = layout.find_layer(ld[0], ld[1])
    region = kdb.Region()
    if index is not None:
        region = kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um(layout, value):
    return int(round(value / layout.dbu))


def fmt(value):
    return f"{value:g}"


# LU.b ----------------------------------------------------------------
# derivations as the kit's deck: nactiv, ptap, nact_fet, pwell

def lu_b_layers(layout, cell, ld):
    get = {k: flat(layout, cell, ld[k]) for k in
           ("activ", "psd", "nsd_block", "nwell", "pwell_block", "digisub")}
    gap = get["digisub"] - get["digisub"].sized(-um(layout, 0.001))
    not_pwell = get["nwell"] + get["pwell_block"] + gap
    nplus = (get["activ"] - (get["psd"] + get["nsd_block"])) - not_pwell
    ties = (get["activ"] & get["psd"]) - not_pwell
    return nplus.merged(), ties.merged()


def disk(radius):
    # vertices on the circle: covers no point farther than radius
    return kdb.Polygon([kdb.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
                        for k in range(DISK_SIDES)])


def beyond(nplus, ties, radius):
    if radius <= 0:
        return nplus.dup()
    return nplus - ties.minkowski_sum(disk(radius))


# the kit's deck flags only N+ with no point within the limit (ties
# sized by octagons); here N+ with any point beyond it, as the rule reads
# measure: the largest distance from any point of N+ to the nearest tie
# (Euclidean), found by bisecting the radius of ties dilated by a 128-gon
# disk to 1 dbu, rounded up to 1 nm: at most 0.03% + 2 nm above the true figure
def lu_b(layout, cell, ld, rules):
    nplus, ties = lu_b_layers(layout, cell, ld)
    limit = rules["LU_b"]
    out = [("lu_b_nplus_shapes", str(nplus.count())), ("lu_b_ties", str(ties.count()))]
    if nplus.is_empty():
        return out + [("lu_b_limit_um", fmt(limit)), ("lu_b_violations", "0")]
    if ties.is_empty():
        return out + [("lu_b_max_distance_um", "inf"), ("lu_b_limit_um", fmt(limit)),
                      ("lu_b_violations", str(nplus.count()))]
    box = (nplus + ties).bbox()
    hi = int(math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_SIDES))) + 2
    if not beyond(nplus, ties, hi).is_empty():
        raise MeasureError("LU.b: N+ not covered at the layout's diagonal")
    at_limit = beyond(nplus, ties, um(layout, limit))
    violations = nplus.overlapping(at_limit).count()
    lo = 0
    if at_limit.is_empty():
        hi = min(hi, um(layout, limit))
    else:
        lo = um(layout, limit)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if beyond(nplus, ties, mid).is_empty():
            hi = mid
        else:
            lo = mid
    return out + [("lu_b_max_distance_um", f"{math.ceil(hi * layout.dbu * 1000 - 1e-6) / 1000:.3f}"),
                  ("lu_b_limit_um", fmt(limit)), ("lu_b_violations", str(violations))]


# wide-line spacing ----------------------------------------------------
# as the kit's deck: wide part = layer opened by half the width; space
# from the layer to it, edges facing over a parallel run above the
# rule's, Euclidean; a violation is one facing edge pair (two wide lines
# facing give two)
# unshielded: shielded, a line's own edge hides it from a facing wide
# line, so the deck flags no two wide lines facing each other; a pair
# through a third line needs more than the required space, save on
# M1.f, where the nearer line breaks it anyway
# least space: looked for up to four times the required value (a search
# over the whole layout cost minutes on the core); printed only where found

def facing(metal, wide, dist, run):
    return metal.separation_check(wide, dist, False, kdb.Metrics.Euclidian,
                                  None, run, None, False)


def wide_spacing(layout, cell, ld, rules):
    out = []
    metals = {}
    for prefix, layer, key in WIDE_RULES:
        if layer not in metals:
            metals[layer] = flat(layout, cell, ld[layer])
        metal = metals[layer]
        space, width, run = rules[key], rules[key + "_w"], rules[key + "_cr"]
        half = um(layout, width / 2)
        base = metal - flat(layout, cell, ld["ind"]) if layer == "tm2" else metal
        wide = base.sized(-half).sized(half)
        run_dbu = um(layout, run) + um(layout, 0.001)
        wide_lines = metal.overlapping(wide).count()
        out += [(f"{prefix}_width_over_um", fmt(width)), (f"{prefix}_run_over_um", fmt(run)),
                (f"{prefix}_required_um", fmt(space)), (f"{prefix}_wide_lines", str(wide_lines))]
        if wide_lines:
            least = None
            pairs = facing(metal, wide, 4 * um(layout, space), run_dbu)
            if not pairs.is_empty():
                least = min(p.distance() for p in pairs.each())
            if least is not None:
                out.append((f"{prefix}_space_min_um", f"{least * layout.dbu:.3f}"))
        violations = facing(metal, wide, um(layout, space), run_dbu).count() if wide_lines else 0
        out.append((f"{prefix}_violations", str(violations)))
    return out


def measure(gds, top):
    root = kit_root()
    ld = kit_layers(root)
    rules = kit_rules(root)
    layout, cell = read_layout(gds, top)
    return lu_b(layout, cell, ld, rules) + wide_spacing(layout, cell, ld, rules)


# stdout holds `name = number` lines only when every figure was measured; any
# failure: a message on stderr, nothing on stdout, exit status 1 (2 for a
# usage error)
def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args(argv)
    try:
        lines = measure(args.gds, args.top)
    except MeasureError as err:
        print(f"measure_rules: {err}", file=sys.stderr)
        return 1
    except Exception as err:  # internal failure: never a figure
        print(f"measure_rules: internal failure: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
