# ---------------------------------------------------------------------------
# extblock.py: EXTBlock over each rppd of a Magic-written GDS
# ---------------------------------------------------------------------------

import sys

import klayout.db as kdb

# Magic writes rppd without EXTBlock (design review R13); the block covers the
# resistor's pSD, as the kit's own rppd cell draws it
PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(path: str) -> int:
    layout = kdb.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    ext = layout.layer(*EXTBLOCK)
    done = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        if psd is None or cell.bbox_per_layer(psd).empty():
            print(f"extblock: {cell.name} has no pSD", file=sys.stderr)
            return 1
        cell.shapes(ext).insert(cell.bbox_per_layer(psd))
        done += 1
    if done == 0:
        print(f"extblock: no rppd cell in {path}", file=sys.stderr)
        return 1
    layout.write(path)
    print(f"extblock: {done} rppd cell(s)")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: extblock.py GDS", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
