"""KLayout XOR (scripts/xor_kit.py) of diff, poly, li1 and met1 of every
{template cell} pair the library builds (the Makefile's TEMPLATES and
CELLS_<template>, as testlib's `pairs`) against every sky130_fd_sc_hd cell
whose footprint matches the cell's in any of eight orientations (as drawn,
mirrored either way or both, each also turned by 90 degrees: a slice cell is
a row cell turned by 90 degrees): each of ours must be equal to none.
Per pair, the check must fail on the cell's kit cell's own GDS (copied from
the kit file into build/kit/<kit cell>/), also when mirrored and when turned
by 90 degrees, and must see a copy that differs from the kit cell by one li1
shape moved one grid step (0.005 um) as equal to none. Cases are named
"<template>/<cell> <what>".
"""
import os
import subprocess
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
from testlib import ROOT, ok, fail, need, make_var, pairs, done  # noqa: E402

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd"
KIT_LEF = f"{KIT}/lef/sky130_fd_sc_hd.lef"


def lef_size(path, macro):
    """(width, height) in nm of a macro's SIZE in a LEF file, or None"""
    cur = None
    for line in open(path):
        w = line.split()
        if len(w) >= 2 and w[0] == "MACRO":
            cur = w[1]
        elif len(w) >= 4 and w[0] == "SIZE" and cur == macro:
            return round(float(w[1]) * 1000), round(float(w[3]) * 1000)
    return None


def xor(gds, cell, lef):
    """run xor_kit.py; return (exit code, the kit cells it found equal, its output)"""
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "xor_kit.py"), gds, cell, lef],
                       capture_output=True, text=True)
    lines = (r.stdout + r.stderr).strip().splitlines()
    last = lines[-1] if lines else ""
    equal = None
    if last.startswith("equal: "):
        equal = [] if last == "equal: none" else [e.strip() for e in last[7:].split(",")]
    return r.returncode, equal, " | ".join(lines)


def kit_copy(kit_cell, path, trans=None, nudge_li1=False):
    """write the kit cell, from the kit's GDS, to path (optionally transformed,
    or with its first li1 shape moved 5 nm to the right)"""
    src = db.Layout()
    src.read(f"{KIT}/gds/sky130_fd_sc_hd.gds")
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(kit_cell)
    top.copy_tree(src.cell(kit_cell))
    if trans is not None:
        top.transform(trans)
    if nudge_li1:
        shape = next(iter(top.shapes(ly.layer(67, 20)).each()))
        shape.transform(db.Trans(5, 0))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    ly.write(path)
    return path


def lef_copy(path, macro, size):
    """a LEF holding one macro's SIZE (nm), for a turned copy of a kit cell"""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(f"MACRO {macro}\n  SIZE {size[0] / 1000:.3f} BY {size[1] / 1000:.3f} ;\nEND {macro}\n")
    return path


def check_ours(t, c):
    """ours: equal to no kit cell"""
    name = f"nemat_{t}__{c}"
    case = f"{t}/{c} xor_kit"
    gds = need(f"build/{t}/{c}/{name}.gds", case)
    lef = need(f"build/{t}/{c}/{name}.lef", case)
    rc, equal, out = xor(gds, name, lef)
    if equal is None or rc == 2:
        fail(case, f"xor_kit.py gave no verdict: {out}", f"build/{t}/{c}/{name}.gds")
    elif equal:
        fail(case, f"{name} equals kit cell {', '.join(equal)} in diff, poly, li1, met1",
             f"build/{t}/{c}/{name}.gds")
    else:
        ok(case)


def check_kit_faults(t, c, kit_cell):
    """the kit cell's own GDS, as drawn, mirrored and turned, must be found
    equal; one li1 shape one grid step off must not"""
    kdir = os.path.join(ROOT, "build", "kit", kit_cell)
    size = lef_size(KIT_LEF, kit_cell)
    if size is None:
        fail(f"{t}/{c} fault_kit_cell_found", f"no SIZE of {kit_cell}", KIT_LEF)
        return
    w, h = size
    turned = lef_copy(os.path.join(kdir, "kit_copy_r90.lef"), kit_cell, (h, w))
    for case, fname, trans, lef, dims, want in [
            ("fault_kit_cell_found", "kit_copy.gds", None, KIT_LEF, (w, h), "R0"),
            ("fault_kit_cell_mirrored_found", "kit_copy_mirrored.gds", db.Trans(2, True, w, 0),
             KIT_LEF, (w, h), "MY"),
            ("fault_kit_cell_turned_found", "kit_copy_r90.gds", db.Trans(1, False, h, 0),
             turned, (h, w), "R90")]:
        path = kit_copy(kit_cell, os.path.join(kdir, fname), trans)
        rc, equal, out = xor(path, kit_cell, lef)
        dim = f"{dims[0] / 1000:.3f} x {dims[1] / 1000:.3f}"
        if equal is not None and f"{kit_cell} {want}" in equal and rc == 1 and dim in out:
            ok(f"{t}/{c} {case}")
        else:
            fail(f"{t}/{c} {case}", f"xor_kit.py did not find {kit_cell} {want} ({dim} um): {out}",
                 f"build/kit/{kit_cell}/{fname}")
    # just past the limit: one li1 shape moved one grid step is no longer equal
    path = kit_copy(kit_cell, os.path.join(kdir, "kit_copy_li1_step.gds"), nudge_li1=True)
    rc, equal, out = xor(path, kit_cell, KIT_LEF)
    if equal == [] and rc == 0:
        ok(f"{t}/{c} kit_cell_one_step_off_not_equal")
    else:
        fail(f"{t}/{c} kit_cell_one_step_off_not_equal", f"xor_kit.py missed a 0.005 um change: {out}",
             f"build/kit/{kit_cell}/kit_copy_li1_step.gds")


def main():
    for t, c in pairs():
        check_ours(t, c)
        check_kit_faults(t, c, make_var(f"CELL_KIT_{c}"))
    done()


if __name__ == "__main__":
    main()
