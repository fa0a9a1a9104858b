# The Magic-written GDS of every row cell (CELLS_row, from build/cells.mk):
# one top cell of the right name, the standard-cell area marker
# areaid.standardc over exactly the cell's abutment box (prBoundary), the
# implants Magic derives (nsdm, psdm, hvtp), nwell, licon and mcon present,
# the pin texts on li1 (signal pins of the cell's CDL) and met1 (VPWR, VGND),
# and no layer outside the kit's GDS layer map. Layer numbers are read by name
# from the kit's KLayout layer properties (sky130A.lyp).
#
# The frame, as the kit's hd cells have it, against the cell's kit cell
# (CELL_KIT_<cell>) read from the kit's own GDS: for nwell, nsdm, psdm and
# hvtp, the layer's extent relative to the cell's abutment box (left, bottom,
# right, top edge minus the box's) equals the kit cell's relative to its box
# (nwell past the left, right and top sides, nsdm below the bottom, psdm above
# the top), and the band of that extent outside the box is covered by the
# layer everywhere, not just at its bounding box. The kit cell's box is its
# one boundary shape (a lyp layer named boundary or prBoundary.boundary), its
# areaid.standardc must equal it (so ours must too: the case above) and its
# own bands must be solid, or the comparison is refused with a FAIL.
#
# Faults: copies of the first row cell's GDS written with klayout.db into
# build/tests/1-central/13_cell_gds/, each of which must fail exactly its own
# case with its own message:
#   nwell_clipped      nwell cut back to the cell box        -> frame nwell, extent
#   nwell_notch        one grid step of the left nwell band   -> frame nwell, band
#                      cut out (bounding box unchanged)
#   nsdm_above_bottom  nsdm cut back to the box's bottom edge -> frame nsdm, extent
#   standardc_step     areaid.standardc one grid step (the    -> areaid.standardc
#                      kit's gridlimit) short at the right
#   unchanged          read and written back by klayout       -> every case passes
import os, re, subprocess, sys
import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
from testlib import ROOT as root, check as report, need, make_var, done  # noqa: E402

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
kit_gds = os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
lyp = os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
fault_dir = os.path.join("build", "tests", "1-central", "13_cell_gds")


# the row cells and their kit cells, from build/cells.mk (CELLS_row is the
# Makefile's selection of its CELLS)
mk = open(need("build/cells.mk")).read()
row_cells = make_var("CELLS_row").split()
cells_mk = (re.search(r"^CELLS := (.*)$", mk, re.M) or [None, ""])[1].split()
cells = [c for c in cells_mk if c in row_cells]
report("row cells", bool(cells), f"no row cell: CELLS {cells_mk}, CELLS_row {row_cells}", "build/cells.mk")
kits = {}
for c in cells:
    m = re.search(rf"^CELL_KIT_{re.escape(c)} := (\S+)\s*$", mk, re.M)
    report(f"{c} kit cell named", m is not None, f"no CELL_KIT_{c}", "build/cells.mk")
    if m:
        kits[c] = m[1]

# the kit's GDS layer map: name -> (layer, datatype), and every (layer, datatype) it names
names, known = {}, set()
if os.path.exists(lyp):
    for nm, a, b in re.findall(r"<name>(\S+) - (\d+)/(\d+)</name>", open(lyp).read()):
        names.setdefault(nm, []).append((int(a), int(b)))
    for a, b in re.findall(r"<source>(\d+)/(\d+)@1</source>", open(lyp).read()):
        known.add((int(a), int(b)))


def lay(nm):
    """the one (layer, datatype) the kit's lyp gives a name"""
    got = names.get(nm, [])
    if len(got) != 1:
        report(f"layer map {nm}", False, f"{len(got)} entries named {nm}", lyp)
        sys.exit(1)
    return got[0]


NWELL, NSDM, PSDM, HVTP = lay("nwell.drawing"), lay("nsdm.drawing"), lay("psdm.drawing"), lay("hvtp.drawing")
STDC, PRB = lay("areaid.standardc"), lay("prBoundary.boundary")
LICON, MCON, LI1, MET1 = lay("licon1.drawing"), lay("mcon.drawing"), lay("li1.drawing"), lay("met1.drawing")
BOUNDARIES = [PRB] + names.get("boundary", [])
FRAME = [("nwell", NWELL), ("nsdm", NSDM), ("psdm", PSDM), ("hvtp", HVTP)]

# the manufacturing grid, the kit's gridlimit as the package reads it
r = subprocess.run(["tclsh"], input="package require nemat; puts [nemat::rules::grid]", capture_output=True,
                   text=True, env=dict(os.environ, TCLLIBPATH=os.path.join(root, "tcl")))
try:
    grid = float(r.stdout.strip())
except ValueError:
    report("grid", False, f"no grid from nemat::rules::grid: {(r.stdout + r.stderr).strip()}", "tcl/nemat/rules.tcl")
    sys.exit(1)


def region(ly, top, ld):
    li = ly.find_layer(*ld)
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()


def um(ly, b):
    """a box in microns, rounded to the nm: (left, bottom, right, top)"""
    return tuple(round(v * ly.dbu, 3) for v in (b.left, b.bottom, b.right, b.top))


def fmt(t):
    return "(" + ", ".join(f"{v:g}" for v in t) + ")"


_kit = []


def kit_layout():
    """the kit's GDS, read once"""
    if not _kit:
        _kit.append(db.Layout())
        _kit[0].read(kit_gds)
    return _kit[0]


def kit_frame(kit):
    """the kit cell's frame, from the kit's GDS: {layer name: (relative extent
    in um, as left-left, bottom-bottom, right-right, top-top) or None}; raises
    ValueError when the kit cell cannot serve as reference"""
    ly = kit_layout()
    top = ly.cell(kit)
    if top is None:
        raise ValueError(f"no cell {kit} in the kit's GDS")
    bl = [(ld, region(ly, top, ld)) for ld in BOUNDARIES]
    bl = [(ld, r) for ld, r in bl if not r.is_empty()]
    if len(bl) != 1 or bl[0][1].count() != 1 or not bl[0][1].is_box():
        raise ValueError(f"{kit}: no single boundary rectangle on {[ld for ld, _ in bl]}")
    bound = bl[0][1]
    box = bound.bbox()
    sc = region(ly, top, STDC)
    if not (sc ^ bound).is_empty():
        raise ValueError(f"{kit}: areaid.standardc {um(ly, sc.bbox())} is not its boundary {um(ly, box)}")
    out = {}
    for nm, ld in FRAME:
        r = region(ly, top, ld)
        if r.is_empty():
            out[nm] = None
            continue
        bb = r.bbox()
        if not (db.Region(bb) - db.Region(box) - r).is_empty():
            raise ValueError(f"{kit}: its {nm} band outside its box is not solid")
        out[nm] = tuple(round(a - b, 3) for a, b in zip(um(ly, bb), um(ly, box)))
    return out


def check_gds(path, name, cell, kf):
    """every case on one GDS: list of (case, passed, what)"""
    res = []
    add = lambda case, cond, what: res.append((f"{cell} {case}", bool(cond), what))
    ly = db.Layout()
    ly.read(path)
    tops = [c.name for c in ly.top_cells()]
    add("top cell", tops == [name], f"top cells {tops}")
    top = ly.cell(name) if name in tops else ly.top_cells()[0]

    # abutment box: the prBoundary Magic writes from FIXED_BBOX
    bound = region(ly, top, PRB)
    add("boundary", bound.count() == 1, f"{bound.count()} boundary shapes on {PRB[0]}/{PRB[1]}")
    box = bound.bbox()
    sc = region(ly, top, STDC)
    add("areaid.standardc", sc.count() == 1 and sc.bbox() == box and (sc ^ bound).is_empty(),
        f"areaid.standardc {STDC[0]}/{STDC[1]} is {fmt(um(ly, sc.bbox()))} um ({sc.count()} shapes), "
        f"the cell box is {fmt(um(ly, box))} um")
    for nm, ld in FRAME + [("licon", LICON), ("mcon", MCON)]:
        add(f"layer {nm}", not region(ly, top, ld).is_empty(), f"no {nm} ({ld[0]}/{ld[1]})")

    # the frame against the kit cell's
    for nm, ld in FRAME:
        r = region(ly, top, ld)
        want = kf[nm]
        if want is None or r.is_empty():
            add(f"frame {nm}", want is None and r.is_empty(),
                f"{nm} {ld[0]}/{ld[1]} {'absent' if r.is_empty() else 'present'}, in the kit cell "
                f"{'absent' if want is None else 'present'}")
            continue
        got = tuple(round(a - b, 3) for a, b in zip(um(ly, r.bbox()), um(ly, box)))
        rb = db.Box(box.left + round(want[0] / ly.dbu), box.bottom + round(want[1] / ly.dbu),
                    box.right + round(want[2] / ly.dbu), box.top + round(want[3] / ly.dbu))
        gap = db.Region(rb) - db.Region(box) - r
        if got != want:
            add(f"frame {nm}", False,
                f"{nm} {ld[0]}/{ld[1]} edges (left, bottom, right, top) lie {fmt(got)} um from the cell box's, "
                f"the kit cell's {fmt(want)} um")
        else:
            add(f"frame {nm}", gap.is_empty(),
                f"{nm} {ld[0]}/{ld[1]} leaves {gap.area() * ly.dbu ** 2:.6f} um2 of its band outside the cell "
                f"box uncovered, within {fmt(um(ly, gap.bbox()))} um")

    # pin texts: the CDL's signal pins on li1, the power pins on met1 (any datatype)
    texts = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in top.shapes(li).each():
            if s.is_text():
                texts.setdefault(s.text_string, set()).add((info.layer, info.datatype))
    cdl = re.sub(r"\n\+", " ", open(os.path.join(root, "cells", f"{cell}.cdl")).read())
    sub = [l.split() for l in cdl.splitlines() if l.split() and l.split()[0].lower() == ".subckt"]
    pins = sub[0][2:] if sub else []
    add("cdl pins", bool(pins), f"no .subckt in cells/{cell}.cdl")
    for pin in pins:
        if pin in ("VPB", "VNB"):
            continue
        layer = MET1[0] if pin in ("VPWR", "VGND") else LI1[0]
        got = {l for (l, d) in texts.get(pin, set())}
        add(f"pin text {pin}", layer in got, f"on layers {sorted(texts.get(pin, set()))}, expected {layer}/*")

    # every layer is one the kit's KLayout layer properties name
    used = {(ly.get_info(li).layer, ly.get_info(li).datatype) for li in ly.layer_indexes()
            if not top.bbox_per_layer(li).empty()}
    unknown = sorted(used - known)
    add("kit layers", bool(known) and not unknown, f"layers not in {lyp}: {unknown}" if known else f"no layer list at {lyp}")
    return res


# ours: every row cell
frames = {}
for cell in cells:
    if cell not in kits:
        continue
    name = f"nemat_row__{cell}"
    rel = f"build/row/{cell}/{name}.gds"
    path = need(rel)
    try:
        frames[cell] = kit_frame(kits[cell])
    except ValueError as e:
        report(f"{cell} kit frame", False, f"cannot compare with the kit cell: {e}", kit_gds)
        continue
    report(f"{cell} kit frame", True, "", kit_gds)
    for case, passed, what in check_gds(path, name, cell, frames[cell]):
        report(case, passed, what, rel)


# faults: damaged copies of the first row cell's GDS
def damage(src, name, out, how):
    """read src, flatten, apply how(ly, top, box) and write out"""
    ly = db.Layout()
    ly.read(src)
    top = ly.cell(name)
    top.flatten(True)
    box = region(ly, top, PRB).bbox()
    step = round(grid / ly.dbu)
    if how is not None:
        how(ly, top, box, step)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    ly.write(out)


def replace(ly, top, ld, reg):
    li = ly.layer(*ld)
    top.shapes(li).clear()
    top.shapes(li).insert(reg)


def nwell_clipped(ly, top, box, step):
    replace(ly, top, NWELL, region(ly, top, NWELL) & db.Region(box))


def nwell_notch(ly, top, box, step):
    r = region(ly, top, NWELL)
    bb = r.bbox()
    y = (max(bb.bottom, box.bottom) + min(bb.top, box.top)) // 2
    replace(ly, top, NWELL, r - db.Region(db.Box(bb.left, y, box.left, y + step)))


def nsdm_above_bottom(ly, top, box, step):
    r = region(ly, top, NSDM)
    bb = r.bbox()
    replace(ly, top, NSDM, r & db.Region(db.Box(bb.left, box.bottom, bb.right, max(bb.top, box.top))))


def standardc_step(ly, top, box, step):
    replace(ly, top, STDC, db.Region(db.Box(box.left, box.bottom, box.right - step, box.top)))


FAULTS = [  # name, damage, the one case that must fail, words its message must hold
    ("nwell_clipped", nwell_clipped, "frame nwell", ["nwell", "edges", "kit cell's"]),
    ("nwell_notch", nwell_notch, "frame nwell", ["nwell", "band", "uncovered"]),
    ("nsdm_above_bottom", nsdm_above_bottom, "frame nsdm", ["nsdm", "edges", "kit cell's"]),
    ("standardc_step", standardc_step, "areaid.standardc", ["areaid.standardc", "cell box"]),
    ("unchanged", None, None, []),
]
fcells = [c for c in cells if c in frames]
if fcells:
    cell = fcells[0]
    name = f"nemat_row__{cell}"
    src = os.path.join(root, f"build/row/{cell}/{name}.gds")
    for fault, how, case, words in FAULTS:
        rel = os.path.join(fault_dir, f"{fault}.gds")
        out = os.path.join(root, rel)
        try:
            damage(src, name, out, how)
        except Exception as e:
            report(f"fault {fault}", False, f"cannot write the copy: {e}", rel)
            continue
        failed = [(c, w) for c, p, w in check_gds(out, name, cell, frames[cell]) if not p]
        if case is None:
            report(f"fault {fault} passes", not failed, f"{len(failed)} cases fail: {failed[:2]}", rel)
        else:
            hit = [w for c, w in failed if c == f"{cell} {case}"]
            others = [c for c, w in failed if c != f"{cell} {case}"]
            report(f"fault {fault} caught", hit and all(x in hit[0] for x in words) and not others,
                   f"case '{cell} {case}' {'failed: ' + hit[0] if hit else 'passed'}; "
                   f"other cases failed: {others}; expected a failure of that case alone naming {words}", rel)
else:
    report("faults", False, "no row cell to damage", "build/cells.mk")
done()
