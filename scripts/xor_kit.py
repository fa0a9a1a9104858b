"""KLayout XOR of a cell against every sky130_fd_sc_hd cell of the same footprint.

Compares the layers diff, poly, li1 and met1 (numbers read from the kit's
KLayout layer properties) of one cell of a GDS with each kit cell in each of
the eight orientations of a rectangle (as drawn, mirrored about the vertical
axis, about the horizontal axis, both; and each of those turned by 90
degrees) in which the kit cell's LEF footprint equals the cell's: a row cell
meets kit cells of its width as drawn and mirrored, a slice cell (a row cell
turned by 90 degrees) meets them turned. A kit cell is equal when the XOR of
every layer is empty. Prints one line per step; the last line is
"equal: none" or "equal: <kit cell> <orientation>, ...". Exit 0 if equal to
none, 1 if equal to a kit cell, 2 on bad input (also when no kit cell comes
within one site of the cell's footprint in any orientation: nothing was
compared). A cell whose footprint no kit cell has (a slice cell, whose length
is no whole number of sites) meets the kit cells whose footprint is within
one site (the kit's hd site width) of it each way, lower left on lower left.

usage: xor_kit.py GDS CELL LEF [--kit-gds F] [--kit-lef F] [--lyp F]
"""
import argparse
import os
import re
import sys

import klayout.db as db

LAYERS = ("diff", "poly", "li1", "met1")
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"


def die(msg):
    """one-line error naming the file and the item, exit 2"""
    print(f"xor_kit: {msg}")
    sys.exit(2)


def layer_numbers(lyp):
    """GDS layer/datatype of each compared layer's drawing, from the .lyp"""
    if not os.path.isfile(lyp):
        die(f"nokit: no layer properties {lyp}")
    text = open(lyp).read()
    nums = {}
    for name in LAYERS:
        m = re.search(rf"<name>{name}\.drawing - (\d+)/(\d+)</name>", text)
        if not m:
            die(f"no {name}.drawing in {lyp}")
        nums[name] = (int(m.group(1)), int(m.group(2)))
    return nums


def lef_sizes(path):
    """dict macro -> (width, height) in um, from a LEF file"""
    if not os.path.isfile(path):
        die(f"no LEF {path}")
    sizes, macro = {}, None
    for line in open(path):
        w = line.split()
        if len(w) >= 2 and w[0] == "MACRO":
            macro = w[1]
        elif len(w) >= 4 and w[0] == "SIZE" and macro:
            sizes[macro] = (float(w[1]), float(w[3]))
    return sizes


def read_gds(path):
    """a KLayout layout read from a GDS file"""
    if not os.path.isfile(path):
        die(f"no GDS {path}")
    ly = db.Layout()
    ly.read(path)
    return ly


def regions(ly, cell, nums):
    """dict layer -> merged Region of the cell's flattened shapes (dbu of 1 nm)"""
    out = {}
    for name, (lay, dt) in nums.items():
        idx = ly.find_layer(lay, dt)
        reg = db.Region() if idx is None else db.Region(cell.begin_shapes_rec(idx))
        if ly.dbu != 0.001:
            reg = reg.transformed(db.ICplxTrans(ly.dbu / 0.001))
        out[name] = reg.merged()
    return out


# the orientations of a rectangle: name -> KLayout (rotation, mirror); the
# mirror (about the x axis) comes first, then the rotation counterclockwise
ORIENTATIONS = {
    "R0": (0, False),
    "MY": (2, True),      # mirrored about the vertical axis
    "MX": (0, True),      # mirrored about the horizontal axis
    "R180": (2, False),
    "R90": (1, False),    # turned by 90 degrees counterclockwise
    "R270": (3, False),
    "MXR90": (1, True),   # mirrored about the horizontal axis, then turned by 90
    "MYR90": (3, True),   # mirrored about the vertical axis, then turned by 90
}


def placements(width, height, ours, slack=0):
    """name -> transformation that maps a kit cell of this size (um) onto our
    footprint (nm, from the origin), lower left on lower left, for each
    orientation in which its footprint equals ours within slack (nm) along
    each side"""
    box = db.Box(0, 0, round(width * 1000), round(height * 1000))
    out = {}
    for name, (rot, mirror) in ORIENTATIONS.items():
        t = db.Trans(rot, mirror, 0, 0)
        b = box.transformed(t)
        if abs(b.width() - ours[0]) <= slack and abs(b.height() - ours[1]) <= slack:
            out[name] = db.Trans(-b.left, -b.bottom) * t
    return out


def site_nm(lef_text):
    """the width (nm) of the hd site, from the kit's LEF text, or 0"""
    m = re.search(r"SITE unithd\s.*?SIZE\s+([0-9.]+)\s+BY", lef_text, re.S)
    return round(float(m.group(1)) * 1000) if m else 0


def xor_area(a, b, trans):
    """total XOR area (nm^2) of two layer sets, b transformed"""
    return sum((a[n] ^ b[n].transformed(trans)).area() for n in LAYERS)


def main():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("lef")
    ap.add_argument("--kit-gds", default=f"{pdk}/{KIT}/gds/sky130_fd_sc_hd.gds")
    ap.add_argument("--kit-lef", default=f"{pdk}/{KIT}/lef/sky130_fd_sc_hd.lef")
    ap.add_argument("--lyp", default=f"{pdk}/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    ap.add_argument("--tech-lef", default=f"{pdk}/{KIT}/techlef/sky130_fd_sc_hd__nom.tlef")
    a = ap.parse_args()

    nums = layer_numbers(a.lyp)
    if not os.path.isfile(a.kit_gds):
        die(f"nokit: no kit GDS {a.kit_gds}")
    ours_size = lef_sizes(a.lef).get(a.cell)
    if ours_size is None:
        die(f"no MACRO {a.cell} in {a.lef}")
    ly = read_gds(a.gds)
    top = ly.cell(a.cell)
    if top is None:
        die(f"no cell {a.cell} in {a.gds}")
    ours = regions(ly, top, nums)
    empty = [n for n in LAYERS if ours[n].is_empty()]
    if empty:
        die(f"cell {a.cell} in {a.gds} has no {', '.join(empty)}")

    kit_sizes = lef_sizes(a.kit_lef)
    if not kit_sizes:
        die(f"no MACRO with a SIZE in {a.kit_lef}")
    ours_nm = (round(ours_size[0] * 1000), round(ours_size[1] * 1000))
    fits = {m: placements(*s, ours_nm) for m, s in sorted(kit_sizes.items())}
    fits = {m: p for m, p in fits.items() if p}
    within = ""
    if not fits:
        # a cell of no kit footprint (a slice cell's length is no whole
        # number of sites): the kit cells within one site of it, each way
        slack = site_nm(open(a.kit_lef).read()) or site_nm(open(a.tech_lef).read())
        fits = {m: placements(*s, ours_nm, slack) for m, s in sorted(kit_sizes.items())}
        fits = {m: p for m, p in fits.items() if p}
        within = f" within {slack / 1000:.2f} um (one site)"
    kly = read_gds(a.kit_gds)
    print(f"xor_kit: {a.cell} {ours_size[0]:.3f} x {ours_size[1]:.3f} um against "
          f"{len(fits)} kit cells of that footprint{within} in {sum(len(p) for p in fits.values())} "
          f"placements, layers {' '.join(LAYERS)} "
          f"({', '.join(f'{n} {l}/{d}' for n, (l, d) in nums.items())}), "
          f"orientations {' '.join(ORIENTATIONS)}")
    if not fits:
        die(f"no kit cell of footprint {ours_size[0]:.3f} x {ours_size[1]:.3f} um "
            f"in any orientation in {a.kit_lef}")
    equal, nearest = [], None
    for name, place in fits.items():
        kc = kly.cell(name)
        if kc is None:
            die(f"kit cell {name} of {a.kit_lef} missing from {a.kit_gds}")
        kit = regions(kly, kc, nums)
        for oname, t in place.items():
            area = xor_area(ours, kit, t)
            if nearest is None or area < nearest[0]:
                nearest = (area, name, oname)
            if area == 0:
                equal.append(f"{name} {oname}")
    print(f"nearest: {nearest[1]} {nearest[2]}, XOR area {nearest[0] / 1e6:.4f} um2")
    print(f"equal: {', '.join(equal) if equal else 'none'}")
    return 1 if equal else 0


if __name__ == "__main__":
    sys.exit(main())
