# Render GDS files side by side to one PNG with the kit's layer colours.

import argparse
import os

import klayout.db as db
import klayout.lay as lay


def combine(paths, gap):
    # each file's top cell placed to the right of the one before, bottoms aligned
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("combined")
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        source = part.top_cell()
        target = layout.create_cell(source.name)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        x += box.width() + gap
    return layout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    parser.add_argument("-o", "--out", required=True)
    parser.add_argument("--box", help="x1,y1,x2,y2 in um of the combined drawing")
    parser.add_argument("--gap", type=float, default=5.0)
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args()

    combined = "/tmp/layout_png_%d.gds" % os.getpid()
    combine(args.gds, args.gap).write(combined)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(combined, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    if args.box:
        x1, y1, x2, y2 = (float(value) for value in args.box.split(","))
        view.zoom_box(db.DBox(x1, y1, x2, y2))
    else:
        view.zoom_fit()
    view.save_image(args.out, args.width, args.height)
    os.remove(combined)


if __name__ == "__main__":
    main()
