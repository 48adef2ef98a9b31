"""Draw a GDS layout to a small PNG: python3 layout/plot_layout.py GDS PNG [--width PX].

Uses KLayout's Python module (klayout.lay.LayoutView) and the kit's layer colours
($PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp) when they are there. A long, flat cell
(more than four times as wide as tall) is drawn twice: whole on top, and its left end, four
heights wide, magnified to the same width below, so that the devices can still be seen.
"""
import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay


def compose(gds):
    """Return (layout, top cell) of a view cell holding the whole cell and, if long, a zoom."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.bbox()
    view = layout.create_cell(top.name + "_view")
    view.insert(db.CellInstArray(top.cell_index(), db.Trans()))
    w, h = box.width(), box.height()
    if h > 0 and w > 4 * h:
        zoom_box = db.Box(box.left, box.bottom, box.left + 4 * h, box.top)
        clipped = layout.clip(top.cell_index(), zoom_box)
        mag = w / float(4 * h)
        gap = h // 2
        # place the magnified left end below the whole cell
        dy = box.bottom - gap - int(h * mag) - int(box.bottom * mag)
        dx = box.left - int(box.left * mag)
        trans = db.ICplxTrans(mag, 0, False, dx, dy)
        view.insert(db.CellInstArray(clipped, trans))
    return layout, view


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--width", type=int, default=1600)
    args = ap.parse_args()

    layout, view_cell = compose(args.gds)
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, "view.gds")
        layout.write(path)
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(path, True)
        lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
        if os.path.exists(lyp):
            view.load_layer_props(lyp)
            view.add_missing_layers()
        cv = view.cellview(0)
        cv.cell = cv.layout().cell(view_cell.name)
        view.max_hier()
        view.zoom_fit()
        bbox = cv.layout().cell(view_cell.name).dbbox()
        height = max(64, int(args.width * bbox.height() / bbox.width() * 1.05))
        view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)
    size = os.path.getsize(args.png)
    print(f"wrote {args.png}: {args.width} x {height} px, {size // 1024} kB")
    if size > 200 * 1024:
        print("warning: over 200 kB; pass a smaller --width", file=sys.stderr)


if __name__ == "__main__":
    main()
