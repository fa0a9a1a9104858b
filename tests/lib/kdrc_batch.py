# Many layouts through the kit's KLayout deck in one run (test 15's
# shortened copies): `merge` copies each layout's top cell, with its whole
# hierarchy, into one GDS under one top cell, side by side 10 um apart (no
# rule reaches that far), and writes which cells each layout's copy owns;
# `split` reads the deck's report of that GDS and gives each layout its
# items: those in a cell of its copy, or in the top cell over its box (the
# deck runs deep: an item stands in the cell where it lies).
# usage: python kdrc_batch.py merge <list> <out.gds> <map>
#          list: lines "<id> <gds> <top cell>"; map: lines "<id> <cell> ..." and "<id> box x1 x2"
#        python kdrc_batch.py split <map> <report.lyrdb>
#          prints "kdrc_batch: <id> items <n>" and "kdrc_batch: <id> rule <name> <n>" per layout
import re
import sys
import xml.etree.ElementTree as ET

TOP = "kdrc_batch"
GAP = 10.0


def merge(listfile, out, mapfile):
    import klayout.db as db
    merged = db.Layout()
    merged.dbu = 0.001
    top = merged.create_cell(TOP)
    x = 0.0
    rows = []
    for line in open(listfile):
        if not line.strip():
            continue
        cid, gds, name = line.split()
        src = db.Layout()
        src.read(gds)
        cell = src.cell(name)
        if cell is None:
            raise SystemExit(f"kdrc_batch: {gds}: no cell {name}")
        before = set(c.cell_index() for c in merged.each_cell())
        new = merged.create_cell(name)
        new.copy_tree(cell)
        owned = [c.name for c in merged.each_cell() if c.cell_index() not in before]
        box = new.dbbox()
        dx = x - box.left
        top.insert(db.DCellInstArray(new.cell_index(), db.DTrans(db.DVector(dx, 0.0))))
        rows.append(f"{cid} box {x:.3f} {x + box.width():.3f}")
        rows.append(f"{cid} " + " ".join(owned))
        x += box.width() + GAP
    merged.write(out)
    with open(mapfile, "w") as fh:
        fh.write("\n".join(rows) + "\n")


def coords(value):
    return [(float(a), float(b)) for a, b in re.findall(r"(-?[0-9.]+),(-?[0-9.]+)", value)]


def split(mapfile, report):
    owner = {}
    boxes = []
    ids = []
    for line in open(mapfile):
        words = line.split()
        if not words:
            continue
        if words[1] == "box":
            boxes.append((words[0], float(words[2]), float(words[3])))
            ids.append(words[0])
        else:
            for c in words[1:]:
                owner[c] = words[0]
    per = {i: {} for i in ids}
    stray = 0
    for item in ET.parse(report).getroot().iter("item"):
        cat = (item.findtext("category") or "").strip("'")
        cell = item.findtext("cell") or ""
        who = owner.get(cell)
        if who is None and cell == TOP:
            xs = [x for v in item.iter("value") for x, _ in coords(v.text or "")]
            for cid, x1, x2 in boxes:
                if xs and min(xs) >= x1 - 1e-6 and max(xs) <= x2 + 1e-6:
                    who = cid
        if who is None:
            stray += 1
            continue
        per[who][cat] = per[who].get(cat, 0) + 1
    for cid in ids:
        print(f"kdrc_batch: {cid} items {sum(per[cid].values())}")
        for cat, n in sorted(per[cid].items()):
            print(f"kdrc_batch: {cid} rule {cat} {n}")
    print(f"kdrc_batch: stray {stray}")


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "merge":
        merge(*sys.argv[2:])
    elif len(sys.argv) == 4 and sys.argv[1] == "split":
        split(*sys.argv[2:])
    else:
        raise SystemExit("usage: kdrc_batch.py merge <list> <out.gds> <map> | split <map> <report.lyrdb>")
