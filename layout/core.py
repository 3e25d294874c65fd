# pp_line and pp_bank, hand placed with the kit's PCells and standard cells

import os
import sys

import klayout.db as db

# device sizes (width, fingers), L = 0.13u unless given
LINE = {
    "fall": {"nleft": ("nmos", "16u", 4), "nright": ("nmos", "4u", 2),
             "pleft": ("pmos", "4u", 2), "pright": ("pmos", "1u", 1)},
    "rise": {"pleft": ("pmos", "24u", 4), "pright": ("pmos", "6u", 2),
             "nleft": ("nmos", "2u", 2), "nright": ("nmos", "0.5u", 1)},
}
RANGE_CAP = "2.77u"

BANK_UNIT = ("pmos", "1u", "2u")
BANK_REF = ("nmos", "16u", "8u", 4)
BANK_NSTACK = ("nmos", "16u", 4)
BANK_PSTACK = ("pmos", "24u", 4)
BANK_SWITCH = "1u"
BANK_PARK = "0.5u"

OUT = os.environ.get("LAYOUT_OUT", "build/layout")
STDCELL_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# finger pitch and strip offsets of the kit's MOS PCells
PITCH = 0.51
STRIP = 0.07
GATE = 0.34


def um(text):
    return float(text.rstrip("u"))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.stdcells = None

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, level, text, x, y):
        self.top.shapes(self.layer(TEXT[level])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            sys.exit(f"PCell {name} not found; set KLAYOUT_PATH to the kit's klayout folder")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return cell

    def stdcell(self, name, x, y):
        # Copy the kit cell in without its own labels, so only the top cell names nets.
        if self.stdcells is None:
            self.stdcells = db.Layout()
            self.stdcells.read(STDCELL_GDS)
        source = self.stdcells.cell(name)
        target = self.layout.create_cell(name)
        target.copy_tree(source)
        for index in self.layout.layer_indexes():
            shapes = target.shapes(index)
            for shape in list(shapes.each()):
                if shape.is_text():
                    shapes.erase(shape)
        self.top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(db.DVector(x, y))))

    def wire(self, level, x1, y1, x2, y2, width):
        half = width / 2
        if abs(y1 - y2) < 1e-6:
            self.box(METAL[level], min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        else:
            self.box(METAL[level], x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)

    def stack(self, x, y, low, high):
        # via stack with pads big enough for the minimum-area rules
        for level in range(low, high + 1):
            half = 0.15 if level == 1 else 0.195
            self.box(METAL[level], x - half, y - half, x + half, y + half)
        for level in range(low, high):
            self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def contact(self, x, y):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


def mos(drawing, kind, width, fingers, x, y, length="0.13u"):
    drawing.pcell(kind, x, y, w=width, l=length, ng=str(fingers))
    return um(width) / fingers


def strip_x(x, k):
    return x + STRIP + 0.08 + PITCH * k


def gate_x(x, k):
    return x + GATE + 0.065 + PITCH * k


# ---------------------------------------------------------------- pp_line

# row geometry (um): column pitch, slots, and heights from the bottom rail up
COLUMN = 5.4
LEFT = 0.3
RIGHT = 3.54
N_EDGE = 5.4        # top of every NMOS active, gates contacted above it
P_EDGE = 9.6        # bottom of every PMOS active, gates contacted below it
VSS_RAIL = (0.0, 0.8)
VDD_RAIL = (16.2, 17.0)
TRUNK = {"vbn": 6.35, "rsw": 6.95, "rswb": 8.15, "vbp": 8.75}
HOP = 7.55
NWELL_BOTTOM = 7.5
NWELL_TOP = 17.3
CAP_BOTTOM = 17.6
ROW_TOP = 23.3

LEFT_STACK = 2.35
IN_CONTACT = RIGHT - 0.37


def line_column(d, kind, x0, index):
    sizes = LINE[kind]
    starver_side = "n" if kind == "fall" else "p"
    switch_side = "p" if kind == "fall" else "n"
    spine = strip_x(x0 + RIGHT, 1)
    riser = strip_x(x0 + LEFT, 1)

    for side in ("n", "p"):
        inward = 1 if side == "n" else -1
        edge = N_EDGE if side == "n" else P_EDGE
        rail = VSS_RAIL if side == "n" else VDD_RAIL
        rail_inner = rail[1] if side == "n" else rail[0]
        bar = (edge + 0.18, edge + 0.54) if side == "n" else (edge - 0.54, edge - 0.18)
        bar_mid = (bar[0] + bar[1]) / 2

        for slot in ("left", "right"):
            kind_name, width, fingers = sizes[side + slot]
            finger = um(width) / fingers
            x = x0 + (LEFT if slot == "left" else RIGHT)
            y = edge - finger if side == "n" else edge
            mos(d, kind_name, width, fingers, x, y)
            far = y if side == "n" else y + finger

            # gate bar joining the fingers, run out to the contact
            first = x + GATE
            last = x + GATE + PITCH * (fingers - 1) + 0.13
            if slot == "left":
                d.box(GATPOLY, first, bar[0], x0 + LEFT_STACK + 0.15, bar[1])
                d.contact(x0 + LEFT_STACK, bar_mid)
                d.box(METAL[1], x0 + LEFT_STACK - 0.13, bar_mid - 0.13, x0 + LEFT_STACK + 0.13, bar_mid + 0.13)
            else:
                d.box(GATPOLY, x0 + IN_CONTACT - 0.15, bar[0], last, bar[1])
                d.contact(x0 + IN_CONTACT, bar_mid)

            starver = side == starver_side and slot == "left"
            core = side == starver_side and slot == "right"
            switch = side == switch_side and slot == "left"
            for k in range(fingers + 1):
                sx = strip_x(x, k)
                if k % 2 == 0 and not core:
                    # source strip out to the rail
                    d.box(METAL[1], sx - 0.08, far, sx + 0.08, (rail[0] + rail[1]) / 2)
                elif k % 2 == 1 and slot == "right":
                    d.stack(sx, edge - inward * 0.3, 1, 3)
                elif k % 2 == 1 and switch:
                    d.stack(sx, edge - inward * 0.3, 1, 3)
                if (starver and k % 2 == 1) or (core and k % 2 == 0):
                    d.stack(sx, edge - inward * 1.3, 1, 2)

        # tail bar between starver drains and core sources
        if side == starver_side:
            d.wire(2, strip_x(x0 + LEFT, 1), edge - inward * 1.3, strip_x(x0 + RIGHT, 2), edge - inward * 1.3, 0.3)

    # left gates up or down to their trunk
    n_trunk = "vbn" if kind == "fall" else "rsw"
    p_trunk = "rswb" if kind == "fall" else "vbp"
    n_bar = N_EDGE + 0.36
    p_bar = P_EDGE - 0.36
    d.wire(1, x0 + LEFT_STACK, n_bar, x0 + LEFT_STACK, TRUNK[n_trunk], 0.26)
    d.stack(x0 + LEFT_STACK, TRUNK[n_trunk], 1, 4)
    d.wire(1, x0 + LEFT_STACK, p_bar, x0 + LEFT_STACK, TRUNK[p_trunk], 0.26)
    d.stack(x0 + LEFT_STACK, TRUNK[p_trunk], 1, 4)

    # input: both right gates on one strap, taken from the hop line
    d.wire(1, x0 + IN_CONTACT, n_bar, x0 + IN_CONTACT, p_bar, 0.26)
    d.stack(x0 + IN_CONTACT, HOP, 1, 2)

    # output spine, out to the next column's input
    spine_top = ROW_TOP - 0.3
    d.wire(3, spine, N_EDGE - 0.3, spine, spine_top, 0.2)
    d.stack(spine, HOP, 2, 3)

    # range cap, its top plate reached over an island above the cap
    cap_x = x0 + COLUMN / 2 - 1.985 + 0.6
    d.pcell("cmim", cap_x, CAP_BOTTOM + 0.6, w=RANGE_CAP, l=RANGE_CAP)
    plate_top = CAP_BOTTOM + 1.2 + um(RANGE_CAP)
    island_y = plate_top + 0.3 + 0.31
    centre = x0 + COLUMN / 2
    d.stack(spine, island_y, 3, 4)
    d.wire(4, spine, island_y, centre, island_y, 0.39)
    d.stack(centre, island_y, 4, 5)
    d.box(METAL[5], centre - 0.31, island_y - 0.31, centre + 0.31, island_y + 0.31)
    d.box(VIA[5], centre - 0.21, island_y - 0.21, centre + 0.21, island_y + 0.21)
    d.box(METAL[6], centre - 0.82, CAP_BOTTOM + 2.0, centre + 0.82, island_y + 0.63)

    # plate riser from the switch drain into the bottom plate
    switch_edge = P_EDGE + 0.3 if kind == "fall" else N_EDGE - 0.3
    riser_top = CAP_BOTTOM + 1.0
    d.wire(3, riser, switch_edge, riser, riser_top, 0.2)
    d.stack(riser, riser_top, 3, 5)
    return spine


def draw_line():
    d = Drawing("pp_line")
    kinds = ["fall" if index % 2 == 0 else "rise" for index in range(26)]
    spines = []
    for index, kind in enumerate(kinds):
        spines.append(line_column(d, kind, index * COLUMN, index))

    # hops from each spine to the next column's input
    for index in range(25):
        d.wire(2, spines[index], HOP, (index + 1) * COLUMN + IN_CONTACT, HOP, 0.3)
    d.wire(2, -0.2, HOP, IN_CONTACT, HOP, 0.3)
    d.label(2, "xin", 0.0, HOP)
    for index in range(25):
        d.label(3, f"x{index}", spines[index], ROW_TOP - 0.4)

    # switch gates at the east end
    gates = 26 * COLUMN + 0.6
    end = gates + 3.84 + 1.92 + 0.3
    base = 0.4
    d.stdcell("sg13g2_nand2b_2", gates, base)
    d.stdcell("sg13g2_inv_2", gates + 3.84, base)
    nand_y = (gates + 2.855, base + 2.9)
    inv_a = (gates + 3.84 + 0.445, base + 1.685)
    inv_y = (gates + 3.84 + 1.23, base + 1.685)
    for (x, y), trunk in ((nand_y, "rsw"), (inv_a, "rsw"), (inv_y, "rswb")):
        d.stack(x, y, 1, 2)
        d.wire(2, x, y, x, TRUNK[trunk], 0.3)
        d.stack(x, TRUNK[trunk], 2, 4)
    clear_pin = (gates + 0.38, base + 1.67)
    range_pin = (gates + 2.375, base + 1.69)
    for (x, y), name in ((clear_pin, "clear"), (range_pin, "range")):
        d.stack(x, y, 1, 2)
        d.label(2, name, x, y)
    # gate supply joined to the row's vdd rail
    d.wire(1, end - 0.8, base + 3.78, end - 0.8, (VDD_RAIL[0] + VDD_RAIL[1]) / 2, 0.5)

    # trunks, rails, taps and well
    d.wire(4, 0.0, TRUNK["vbn"], 26 * COLUMN, TRUNK["vbn"], 0.3)
    d.wire(4, 0.0, TRUNK["vbp"], 26 * COLUMN, TRUNK["vbp"], 0.3)
    d.wire(4, LEFT_STACK, TRUNK["rsw"], inv_a[0], TRUNK["rsw"], 0.3)
    d.wire(4, LEFT_STACK, TRUNK["rswb"], inv_y[0], TRUNK["rswb"], 0.3)
    d.label(4, "vbn", 0.0, TRUNK["vbn"])
    d.label(4, "vbp", 0.0, TRUNK["vbp"])
    d.box(METAL[1], 0.0, VSS_RAIL[0], gates + 0.2, VSS_RAIL[1])
    d.box(METAL[1], 0.0, VDD_RAIL[0], end, VDD_RAIL[1])
    d.label(1, "vss", 0.4, 0.4)
    d.label(1, "vdd", 0.4, 16.6)
    tap_end = 26 * COLUMN
    d.box(ACTIV, 0.2, 0.2, tap_end, 0.6)
    d.box(PSD, 0.1, 0.1, tap_end + 0.1, 0.7)
    d.box(ACTIV, 0.2, 16.4, end - 0.2, 16.8)
    d.box(NWELL, -0.2, NWELL_BOTTOM, end + 0.1, NWELL_TOP)
    x = 0.4
    while x < tap_end - 0.3:
        d.contact(x, 0.4)
        d.contact(x, 16.6)
        x += 0.5
    while x < end - 0.4:
        d.contact(x, 16.6)
        x += 0.5
    return d


def main():
    line = draw_line()
    line.write(os.path.join(OUT, "pp_line.gds"))


if __name__ == "__main__":
    main()
