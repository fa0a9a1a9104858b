# Render a cell's layout to a small PNG for its datasheet: KLayout's
# LayoutView (klayout.lay) with the kit's layer properties, every hierarchy
# level, the view fitted to the cell's bounding box, white background, no
# grid, width given and height by the aspect ratio. Rendering is
# deterministic here (the same GDS gives the same bytes), so the committed
# picture is compared byte for byte with a regenerated one (test 64).
# usage: python3 scripts/render_cell.py <cell.gds> <topcell> <layers.lyp> <width px> <out.png>
import os
import sys


def main(argv):
    if len(argv) != 6:
        print("usage: render_cell.py <cell.gds> <topcell> <layers.lyp> <width px> <out.png>", file=sys.stderr)
        return 2
    gds, top, lyp, width, out = argv[1], argv[2], argv[3], int(argv[4]), argv[5]
    for f in (gds, lyp):
        if not os.path.isfile(f):
            print(f"render_cell: no file {f}", file=sys.stderr)
            return 1
    import klayout.lay as lay
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true")):
        view.set_config(key, value)
    index = view.load_layout(gds, True)
    view.load_layer_props(lyp)
    cv = view.cellview(index)
    cell = cv.layout().cell(top)
    if cell is None:
        print(f"render_cell: {gds}: no cell {top}", file=sys.stderr)
        return 1
    cv.cell = cell
    view.max_hier()
    box = cell.dbbox()
    if box.empty() or box.width() <= 0:
        print(f"render_cell: {gds}: cell {top} is empty", file=sys.stderr)
        return 1
    height = int(round(width * box.height() / box.width()))
    view.zoom_box(box)
    tmp = out + ".tmp.png"
    view.save_image_with_options(tmp, width, height, 0, 1, 0, box, False)
    os.replace(tmp, out)
    print(f"render_cell: {out} ({width} x {height} px)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
