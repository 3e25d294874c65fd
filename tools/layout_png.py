# Render a GDS to PNG with the kit's layer colours, optionally zoomed to a box in um.

import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    parser.add_argument("-o", "--out", required=True)
    parser.add_argument("--box", help="x1,y1,x2,y2 in um")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args()

    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    for index, path in enumerate(args.gds):
        view.load_layout(path, index > 0)
    view.load_layer_props(layers)
    view.max_hier()
    if args.box:
        x1, y1, x2, y2 = (float(value) for value in args.box.split(","))
        view.zoom_box(db.DBox(x1, y1, x2, y2))
    else:
        view.zoom_fit()
    view.save_image(args.out, args.width, args.height)


if __name__ == "__main__":
    main()
