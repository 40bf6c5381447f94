# ---------------------------------------------------------------------------
# fingers.py: extracted pass fingers grouped as the schematic's instances
# ---------------------------------------------------------------------------
#
# Magic extracts the drawn pass device as one-finger devices (2080 since
# the 20 mm array, F41); with 1040 the whole regulator's benches ran 4.8
# times slower (design failures, F27).
# Fingers of one size on the same nets become one device of ng fingers, ng
# that of the schematic's instance on those nets, as many as the schematic
# has: each keeps its own mismatch draw, as the schematic's do. Areas and
# perimeters are summed on each net's side; every extracted capacitance is
# kept. usage: fingers.py EXTRACTED SCHEMATIC > GROUPED

import re
import sys
from collections import defaultdict

SI = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class FingerError(Exception):
    pass


def value(text):
    m = re.fullmatch(r"([-+0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not m:
        raise FingerError(f"unreadable value {text!r}")
    return float(m.group(1)) * SI[m.group(2)]


def device(line):
    """name, (d, g, s, b), model, params of an X line."""
    tokens = line.split()
    params = dict(t.split("=", 1) for t in tokens[6:] if "=" in t)
    return tokens[0], tuple(tokens[1:5]), tokens[5], params


def key(nets, model, params, finger_w):
    d, g, s, b = (n.upper() for n in nets)
    return (frozenset((d, s)), g, b, model, round(value(params["l"]) * 1e9), round(finger_w * 1e9))


def schematic_groups(path):
    """key -> [(name, (d, g, s, b), ng)] of the schematic's instances."""
    groups = defaultdict(list)
    for line in open(path):
        if not line[:1] in ("x", "X") or "=" not in line:
            continue
        name, nets, model, params = device(line)
        ng = int(value(params.get("ng", "1")))
        if int(value(params.get("m", "1"))) != 1:
            raise FingerError(f"{name}: m other than 1")
        groups[key(nets, model, params, value(params["w"]) / ng)].append((name, nets, ng))
    return groups


def group(extracted, schematic):
    groups = schematic_groups(schematic)
    head, tail, fingers = [], [], defaultdict(list)
    for line in open(extracted):
        if line[:1] in ("x", "X"):
            name, nets, model, params = device(line)
            if value(params.get("ng", "1")) != 1 or value(params.get("m", "1")) != 1:
                raise FingerError(f"{name}: not one finger")
            fingers[key(nets, model, params, value(params["w"]))].append((nets, model, params))
        elif fingers:
            tail.append(line)
        else:
            head.append(line)
    out = []
    for k, found in fingers.items():
        if k not in groups:
            raise FingerError(f"{len(found)} fingers on {sorted(k[0])}, {k[1]} with no schematic instance")
        want = groups.pop(k)
        if sum(ng for _, _, ng in want) != len(found):
            raise FingerError(f"{want[0][0]}: {len(found)} fingers drawn, {sum(ng for _, _, ng in want)} in the schematic")
        i = 0
        for name, (d, g, s, b), ng in want:
            area = defaultdict(float)
            perim = defaultdict(float)
            w = 0.0
            for nets, model, params in found[i:i + ng]:
                fd, _, fs, _ = (n.upper() for n in nets)
                area[fd] += value(params["ad"]); perim[fd] += value(params["pd"])
                area[fs] += value(params["as"]); perim[fs] += value(params["ps"])
                w += value(params["w"])
            i += ng
            d, s = d.upper(), s.upper()
            if d == s:
                area[d] /= 2; perim[d] /= 2
            extra = " ".join(f"{p}={v}" for p, v in params.items() if p not in ("w", "l", "ad", "as", "pd", "ps"))
            out.append(f"X{re.sub(r'[^A-Za-z0-9]', '', name[1:])} {d} {g.upper()} {s} {b.upper()} {model} "
                       f"ad={area[d]:.6g} pd={perim[d]:.6g} as={area[s]:.6g} ps={perim[s]:.6g} "
                       f"w={w:.6g} l={params['l']} ng={ng} {extra}\n")
    if groups:
        raise FingerError(f"schematic instances with no drawn finger: {[v[0][0] for v in groups.values()]}")
    head.insert(1, "* fingers grouped as the schematic's instances by layout/fingers.py (generated)\n")
    return "".join(head + out + tail)


def main(argv):
    if len(argv) != 3:
        print("usage: fingers.py EXTRACTED SCHEMATIC > GROUPED", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(group(argv[1], argv[2]))
    except (FingerError, OSError, KeyError) as e:
        print(f"fingers.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
