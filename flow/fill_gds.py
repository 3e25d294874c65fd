# Density fill of the final pp_seq GDS, run by flow/run.sh:
#   klayout -zz -n sg13g2 -r flow/fill_gds.py -rd out_gds=FILLED IN_GDS
import os

import pya

kit_macros = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "macros")
view = pya.CellView.active()
layout = view.layout()
top = layout.top_cell()
dbu = layout.dbu


def um(value):
    return int(round(value / dbu))


def shapes(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return pya.Region()
    region = pya.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def grown(region, distance):
    return region.sized(um(distance))


def edges_band(region, distance):
    return region.sized(um(distance)) - region.sized(-um(distance))


def density(layer):
    return (shapes(layer, 0) + shapes(layer, 22)).area() / die.area()


# Fill keeps off the die edge by this much, so that abutting blocks keep their fill spacing
HALO = 1.0
die = top.bbox()
inside = pya.Region(die.enlarged(-um(HALO), -um(HALO)))

# Kit filler
# The kit's macros fill only the holes of EdgeSeal, which a block has none of, so they are
# given a seal frame around the die for the run and the frame is removed afterwards.
if layout.find_layer(39, 0) is not None and not shapes(39, 0).is_empty():
    raise SystemExit("fill_gds.py: the block already has EdgeSeal shapes")
seal = layout.layer(39, 0)
top.shapes(seal).insert(pya.Region(die.enlarged(um(10), um(10))) - inside)
macro = os.path.join(kit_macros, "sg13g2_filler_TopMetal.lym")
if not os.path.isfile(macro):
    raise SystemExit(f"fill_gds.py: no kit filler {macro}")
pya.Macro(macro).run()
top.shapes(seal).clear()
layout.delete_layer(seal)
for name, layer in (("TopMetal1", 126), ("TopMetal2", 134)):
    print(f"{name}: {100 * density(layer):.2f}% with fill")

# Activ, GatPoly, Metal1 to Metal5
# The kit's ActGatP and Metal macros have fixed patterns in batch mode, which leave Activ at
# 29% and Metal1 to Metal5 at 20% to 33% on this block, since the core rows take no Activ fill
# and only 1 um squares of Metal1. These layers are filled here instead, with squares at the
# kit's fill spacings spread evenly over the free places until each layer reaches its target
# density, well inside the window of the deck's density rules.
trans = shapes(26, 0)


def activ_blocked():
    return (grown(shapes(5, 0) + shapes(6, 0), 1.1) + grown(shapes(1, 0), 0.42)
            + grown(trans, 1.0) + edges_band(shapes(31, 0), 1.0) + edges_band(shapes(46, 21), 1.5)
            + shapes(1, 23) + grown(shapes(1, 22), 0.42))


def gatpoly_blocked():
    return (grown(shapes(1, 0) + shapes(5, 0) + shapes(6, 0) + shapes(14, 0) + shapes(7, 21)
                  + shapes(28, 0) + trans, 1.1)
            + edges_band(shapes(31, 0), 1.1) + shapes(5, 23) + grown(shapes(5, 22), 0.8))


def metal_blocked(layer):
    return (grown(shapes(layer, 0), 0.42) + grown(shapes(layer, 22), 0.42) + grown(trans, 1.0)
            + shapes(layer, 23) + shapes(layer, 24) + shapes(160, 0))


def grid(size, space, step=1):
    """Squares of size um on a pitch of size + space from the die's corner, every step-th column and row."""
    pitch = um(size + space)
    side = um(size)
    for x in range(die.left, die.right - side + 1, pitch * step):
        for y in range(die.bottom, die.top - side + 1, pitch * step):
            yield pya.Box(x, y, x + side, y + side)


def free(boxes, blocked):
    return [polygon.bbox() for polygon in pya.Region(list(boxes)).inside(inside - blocked).each()]


def place(cell, layer, boxes, target):
    """Spreads an even share of boxes over the list, enough to bring layer up to target."""
    needed = (target - density(layer)) * die.area()
    area = sum(box.area() for box in boxes)
    if needed <= 0 or not area:
        return
    share = min(1.0, needed / area)
    index = layout.layer(layer, 22)
    for number, box in enumerate(boxes):
        if int((number + 1) * share) > int(number * share):
            cell.shapes(index).insert(box)


def fill_cell(name):
    cell = layout.create_cell(f"PP_{name}_FILL")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    return cell


def fill(name, layer, target, sizes, space, blocked):
    cell = fill_cell(name)
    for size in sizes:
        place(cell, layer, free(grid(size, space), blocked()), target)
    print(f"{name}: {100 * density(layer):.2f}% with fill")


fill("Activ", 1, 0.45, (4.4, 2.0, 1.0), 0.42, activ_blocked)

# GatPoly fill covers every other big Activ square in x and y with 0.2 um to spare, which meets
# the end cap of 0.18 over Activ fill and keeps 4.8 um between the GatPoly squares.
covers = [box.enlarged(um(0.2), um(0.2)) for box in grid(4.4, 0.42, step=2)]
activ_fill = shapes(1, 22)
covers = [box for box in free(covers, gatpoly_blocked())
          if (activ_fill & pya.Region(box)).area() == um(4.4) ** 2]
place(fill_cell("GatPoly"), 5, covers, 0.18)
print(f"GatPoly: {100 * density(5):.2f}% with fill")

for number, layer in enumerate((8, 10, 30, 50, 67), 1):
    fill(f"Metal{number}", layer, 0.47, (4.8, 2.0, 1.0), 0.42, lambda layer=layer: metal_blocked(layer))

# out_gds comes from -rd on the command line
layout.write(out_gds)  # noqa: F821
