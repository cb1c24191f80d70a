"""Draw a cell's GDS to a small PNG with the kit's layer colours.

Generator of doc/layout_probe.png, doc/layout_ota.png and doc/layout_ldo_pass.png
(make layout-png). Needs the klayout module ($PYTHON_EXE has it).

    python3 scripts/layout_png.py build/gds/probe.gds doc/layout_probe.png [--size 800]
    python3 scripts/layout_png.py build/gds/ldo_pass.gds doc/layout_ldo_pass_foot.png \
        --window=-26,-85,70,120    (a part of the cell: x1,y1,x2,y2 in um, not turned)

A cell taller than four times its width (the ladder column) is drawn turned by
90 degrees so that the picture stays readable at a small size.
"""

import argparse
import os
import sys


def layer_file():
    """The kit's KLayout layer properties, or None if the kit is not installed."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    return path if os.path.isfile(path) else None


def render(gds, png, size, window=None):
    import klayout.db as db
    import klayout.lay as lay

    if not os.path.isfile(gds):
        raise SystemExit(f"layout_png: no GDS at {gds}")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None:
        raise SystemExit(f"layout_png: {gds} has no top cell")
    box = top.dbbox()
    if window:
        box = db.DBox(*window)
    turned = window is None and box.height() > 4 * box.width()
    if turned:
        # draw a turned copy so the long side runs across the picture
        turn = db.Layout()
        turn.dbu = layout.dbu
        cell = turn.create_cell(top.name)
        cell.copy_tree(top)
        cell.transform(db.DCplxTrans(1.0, 90.0, False, 0.0, 0.0))
        layout = turn
        box = cell.dbbox()
    aspect = box.height() / box.width() if box.width() > 0 else 1.0
    width = size
    height = max(120, int(size * aspect))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().top_cell().cell_index(), index)
    lyp = layer_file()
    if lyp:
        view.load_layer_props(lyp)
    else:
        view.add_missing_layers()
    view.max_hier()
    if window:
        view.zoom_box(box)
    else:
        view.zoom_fit()
    view.save_image(png, width, height)
    return width, height, turned


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=800, help="picture width in pixels")
    parser.add_argument("--window", help="x1,y1,x2,y2 in um: draw only this part")
    args = parser.parse_args(argv)
    window = None
    if args.window:
        try:
            window = [float(v) for v in args.window.split(",")]
        except ValueError:
            raise SystemExit(f"layout_png: --window {args.window!r} is not four numbers")
        if len(window) != 4 or window[2] <= window[0] or window[3] <= window[1]:
            raise SystemExit(f"layout_png: --window {args.window!r} is not x1,y1,x2,y2 with x2 > x1, y2 > y1")
    width, height, turned = render(args.gds, args.png, args.size, window)
    print(f"{args.png}: {width} x {height} px{' (turned 90 degrees)' if turned else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
