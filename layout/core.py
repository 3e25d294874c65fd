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

BANK_UNIT = ("pmos", "1u", "1u")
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
        x1, y1, x2, y2 = (round(value / 0.005) * 0.005 for value in (x1, y1, x2, y2))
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
P_EDGE = 10.8       # bottom of every PMOS active, gates contacted below it
VSS_RAIL = (0.0, 0.8)
VDD_RAIL = (17.4, 18.2)
# A supply line sits between each bias trunk and its switch trunk. Side by side over the
# row they coupled 23 fF, and clear moves rsw and rswb in every high-range slot.
TRUNK = {"rsw": 6.35, "vbn": 7.55, "vbp": 8.75, "rswb": 9.95}
SHIELD = {"vss": 6.95, "vdd": 9.35}
HOP = 8.15
NWELL_BOTTOM = 7.5
NWELL_TOP = 18.5
ROW_TOP = 18.5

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

    # range cap over the channel, its top plate reached over an island above it
    centre = x0 + COLUMN / 2
    d.pcell("cmim", centre - um(RANGE_CAP) / 2, HOP - um(RANGE_CAP) / 2, w=RANGE_CAP, l=RANGE_CAP)
    plate_top = HOP + um(RANGE_CAP) / 2 + 0.6
    plate_bottom = HOP - um(RANGE_CAP) / 2 - 0.6
    island_y = plate_top + 0.3 + 0.31
    d.stack(spine, island_y, 3, 4)
    d.wire(4, spine, island_y, centre, island_y, 0.39)
    d.stack(centre, island_y, 4, 5)
    d.box(METAL[5], centre - 0.31, island_y - 0.31, centre + 0.31, island_y + 0.31)
    d.box(VIA[5], centre - 0.21, island_y - 0.21, centre + 0.21, island_y + 0.21)
    d.box(METAL[6], centre - 0.82, HOP, centre + 0.82, island_y + 0.63)

    # switch drain straight up into the bottom plate
    switch_y = P_EDGE + 0.3 if kind == "fall" else N_EDGE - 0.3
    d.stack(riser, switch_y, 3, 5)
    if kind == "fall":
        d.box(METAL[5], riser - 0.195, plate_top - 0.2, riser + 0.195, switch_y + 0.195)
    else:
        d.box(METAL[5], riser - 0.195, switch_y - 0.195, riser + 0.195, plate_bottom + 0.2)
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
    # shields, tied to their rails at the west end
    for net, y in SHIELD.items():
        d.wire(4, -0.1, y, 26 * COLUMN, y, 0.3)
        rail = VSS_RAIL if net == "vss" else VDD_RAIL
        rail_y = (rail[0] + rail[1]) / 2
        d.stack(-0.1, rail_y, 1, 3)
        d.wire(3, -0.1, rail_y, -0.1, y, 0.2)
        d.stack(-0.1, y, 3, 4)
    d.label(4, "vbn", 0.0, TRUNK["vbn"])
    d.label(4, "vbp", 0.0, TRUNK["vbp"])
    d.box(METAL[1], 0.0, VSS_RAIL[0], gates + 0.2, VSS_RAIL[1])
    d.box(METAL[1], 0.0, VDD_RAIL[0], end, VDD_RAIL[1])
    d.label(1, "vss", 0.4, 0.4)
    vdd_mid = (VDD_RAIL[0] + VDD_RAIL[1]) / 2
    d.label(1, "vdd", 0.4, vdd_mid)
    tap_end = 26 * COLUMN
    d.box(ACTIV, 0.2, 0.2, tap_end, 0.6)
    d.box(PSD, 0.1, 0.1, tap_end + 0.1, 0.7)
    d.box(ACTIV, 0.2, vdd_mid - 0.2, end - 0.2, vdd_mid + 0.2)
    d.box(NWELL, -0.2, NWELL_BOTTOM, end + 0.1, NWELL_TOP)
    x = 0.4
    while x < tap_end - 0.3:
        d.contact(x, 0.4)
        d.contact(x, vdd_mid)
        x += 0.5
    while x < end - 0.4:
        d.contact(x, vdd_mid)
        x += 0.5
    return d



# ---------------------------------------------------------------- pp_bank

# The bank is drawn in two halves around a channel of horizontal Metal4 tracks, one
# track a net. Every terminal drops straight onto its track on Metal3, so each block
# keeps Metal3 free apart from its own drops. NMOS blocks sit below the channel, PMOS
# blocks above it in one well.

# vbn and vbp sit two tracks apart, as the line's trunks do, so the cells abut. Their
# neighbours are the code tracks, which hold still between slots, rather than the diode
# drains, which swing rail to rail at every bias_en edge (10 fF each beside them before).
TRACKS = ["vss", "vdd", "iref", "dabs", "dref", "vref", "dcopy", "dbank", "vpb", "ubase",
          "unit0", "unit1", "unit2", "unit3", "dn", "dc", "dp", "en",
          "enb", "pdb", "bias_enb", "selb0", "selb1", "selb2", "selb3",
          "late1", "late2", "late3", "late4", "late5", "late6", "late7", "late",
          "tg", "tgb", "absorb",
          "pd", "bias_en", "code0", "code1", "vbn", "code2", "vbp", "code3"]
TRACK_PITCH = 0.6
CHANNEL_TOP = 0.3 + TRACK_PITCH * len(TRACKS)
WEST_PORTS = ["vss", "vdd", "iref", "pd", "bias_en", "code0", "code1", "code2", "code3"]
EAST_PORTS = ["vbn", "vbp"]

# unit array, rows from the channel up, dummies around the edge
# A bank diode, B base of 16, 8 4 2 1 the steered units, T trim of the diode, X dummy
UNIT_MAP = [
    "ABABABA",
    "BAECEAB",
    "ABDEBAB",
    "TDEUEDX",
    "BABEDBA",
    "BAECEAB",
    "ABABABA",
]
UNIT_NET = {"A": "dbank", "T": "dbank", "B": "ubase", "8": "unit3", "E": "unit3",
            "D": "unit2", "C": "unit1", "U": "unit0"}
UNIT_PITCH = 3.2
TRIM = "0.3u"

# switches and parking devices: drain, gate, source, width
NMOS_SWITCHES = [
    ("iref", "en", "dref", BANK_SWITCH), ("dref", "tg", "vref", BANK_SWITCH),
    ("dref", "absorb", "dabs", "2u"), ("dabs", "dabs", "vss", "4u", "1u"),
    ("dbank", "en", "dcopy", BANK_SWITCH), ("dbank", "en", "vpb", BANK_SWITCH),
    ("dn", "en", "vbn", BANK_SWITCH), ("dp", "en", "dc", "2u"),
    ("dp", "en", "vbp", BANK_SWITCH), ("vbn", "pd", "vss", BANK_PARK),
    ("vref", "pd", "vss", BANK_PARK),
]
PMOS_SWITCHES = [
    ("dref", "tgb", "vref", BANK_SWITCH), ("dbank", "enb", "vpb", BANK_SWITCH),
    ("dn", "enb", "ubase", BANK_SWITCH), ("dn", "selb0", "unit0", BANK_SWITCH),
    ("dn", "selb1", "unit1", BANK_SWITCH), ("dn", "selb2", "unit2", BANK_SWITCH),
    ("dn", "selb3", "unit3", BANK_SWITCH), ("dn", "enb", "vbn", BANK_SWITCH),
    ("dp", "enb", "vbp", BANK_SWITCH), ("vbp", "pdb", "vdd", BANK_PARK),
    ("vpb", "pdb", "vdd", BANK_PARK),
]
# kit gates: cell, output, inputs by pin
GATES = [
    ("sg13g2_inv_1", {"Y": "pdb", "A": "pd"}),
    ("sg13g2_inv_1", {"Y": "bias_enb", "A": "bias_en"}),
    ("sg13g2_nor2_1", {"Y": "en", "A": "bias_enb", "B": "pd"}),
    ("sg13g2_inv_1", {"Y": "enb", "A": "en"}),
    ("sg13g2_nand2_1", {"Y": "selb0", "A": "code0", "B": "en"}),
    ("sg13g2_nand2_1", {"Y": "selb1", "A": "code1", "B": "en"}),
    ("sg13g2_nand2_1", {"Y": "selb2", "A": "code2", "B": "en"}),
    ("sg13g2_nand2_1", {"Y": "selb3", "A": "code3", "B": "en"}),
    ("sg13g2_dlygate4sd3_1", {"X": "late1", "A": "en"}),
    ("sg13g2_dlygate4sd3_1", {"X": "late2", "A": "late1"}),
    ("sg13g2_dlygate4sd3_1", {"X": "late3", "A": "late2"}),
    ("sg13g2_dlygate4sd3_1", {"X": "late4", "A": "late3"}),
    ("sg13g2_dlygate4sd3_1", {"X": "late5", "A": "late4"}),
    ("sg13g2_dlygate4sd3_1", {"X": "late6", "A": "late5"}),
    ("sg13g2_dlygate4sd3_1", {"X": "late7", "A": "late6"}),
    ("sg13g2_dlygate4sd3_1", {"X": "late", "A": "late7"}),
    ("sg13g2_nand2_1", {"Y": "tgb", "A": "en", "B": "late"}),
    ("sg13g2_inv_1", {"Y": "tg", "A": "tgb"}),
    ("sg13g2_nor2_1", {"Y": "absorb", "A": "enb", "B": "late"}),
]
# pin centre and the x of its drop, relative to the cell
GATE_PINS = {
    "sg13g2_inv_1": (1.44, {"A": (0.465, 1.685, 0.465), "Y": (0.97, 2.4, 0.97)}),
    "sg13g2_nor2_1": (1.92, {"A": (0.515, 1.685, 0.515), "B": (1.41, 1.685, 1.41),
                             "Y": (1.41, 2.7, 1.86)}),
    "sg13g2_nand2_1": (1.92, {"B": (0.475, 1.685, 0.475), "Y": (0.96, 2.6, 0.96),
                              "A": (1.435, 1.685, 1.435)}),
    "sg13g2_dlygate4sd3_1": (4.32, {"A": (0.6, 1.745, 0.6), "X": (3.84, 2.6, 3.84)}),
}


class Bank(Drawing):
    def __init__(self):
        super().__init__("pp_bank")
        self.drops = {net: [] for net in TRACKS}

    def track_y(self, net):
        return 0.3 + TRACK_PITCH * TRACKS.index(net) + TRACK_PITCH / 2

    def drop(self, net, x, y, level):
        # From a terminal at (x, y) straight onto the net's track: Metal3 from below the
        # channel, Metal5 from above, so drops of the two halves never meet.
        ty = self.track_y(net)
        drop_level = 3 if y < ty else 5
        if level == 1:
            self.box(METAL[1], x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        for step in range(level, drop_level):
            self.box(VIA[step], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            if step + 1 < drop_level:
                self.box(METAL[step + 1], x - 0.195, y - 0.195, x + 0.195, y + 0.195)
        self.box(METAL[drop_level], x - 0.1, min(y, ty) - 0.145, x + 0.1, max(y, ty) + 0.145)
        via = VIA[3] if drop_level == 3 else VIA[4]
        self.box(via, x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
        self.drops[net].append(x)

    def device(self, kind, width, length, fingers, x, edge, facing):
        # facing +1: channel above, so the active's top is at edge; -1 the other way
        finger = um(width) / fingers
        y = edge - finger if facing > 0 else edge
        self.pcell(kind, x, y, w=width, l=length, ng=str(fingers))
        pitch = um(length) + 0.38
        strips = [x + 0.15 + pitch * k for k in range(fingers + 1)]
        gates = [(x + 0.34 + pitch * k, x + 0.34 + pitch * k + um(length)) for k in range(fingers)]
        return strips, gates, finger

    def gate_bar(self, gates, edge, facing, contact_x):
        # poly bar on the channel side of the fingers, one contact
        near = edge + facing * 0.18
        far = edge + facing * 0.54
        self.box(GATPOLY, min(gates[0][0], contact_x - 0.15), near, max(gates[-1][1], contact_x + 0.15), far)
        mid = edge + facing * 0.36
        self.contact(contact_x, mid)
        self.box(METAL[1], contact_x - 0.15, mid - 0.15, contact_x + 0.15, mid + 0.15)
        return mid

    def strip_bar(self, strips, y, x_end):
        # join strips on Metal2 and run the bar out to its drop
        for sx in strips:
            self.box(METAL[1], sx - 0.145, y - 0.145, sx + 0.145, y + 0.145)
            self.box(VIA[1], sx - 0.095, y - 0.095, sx + 0.095, y + 0.095)
        left = min(strips + [x_end]) - 0.145
        right = max(strips + [x_end]) + 0.145
        self.box(METAL[2], left, y - 0.13, right, y + 0.13)


def switch_row(b, devices, kind, x0, edge, facing):
    # drain, gate, source, width and, for a long device, its length; the slot grows with it
    s = x0
    for drain, gate, source, width, *rest in devices:
        length = rest[0] if rest else "0.13u"
        slot = 2.6 + um(length) - 0.13
        strips, gates, finger = b.device(kind, width, length, 1, s + 0.8, edge, facing)
        depth = min(0.3, finger / 2)
        y = edge - facing * depth
        b.strip_bar([strips[0]], y, s + 0.3)
        b.strip_bar([strips[1]], y, s + slot - 0.4)
        b.drop(source, s + 0.3, y, 2)
        b.drop(drain, s + slot - 0.4, y, 2)
        mid = b.gate_bar(gates, edge, facing, (gates[0][0] + gates[0][1]) / 2)
        b.drop(gate, (gates[0][0] + gates[0][1]) / 2, mid, 1)
        s += slot
    return s


def reference_pair(b, x0, edge):
    # one above the other, each dropping from its own fingers so the drops never meet
    kind, width, length, fingers = BANK_REF
    finger = um(width) / fingers
    for row, drain in enumerate(("dref", "dcopy")):
        top = edge - row * (finger + 1.4)
        strips, gates, _ = b.device(kind, width, length, fingers, x0, top, 1)
        gate = gates[2 * row]
        mid = b.gate_bar(gates, top, 1, (gate[0] + gate[1]) / 2)
        b.drop("vref", (gate[0] + gate[1]) / 2, mid, 1)
        b.strip_bar(strips[1::2], top - 0.6, strips[1 + 2 * row])
        b.drop(drain, strips[1 + 2 * row], top - 0.6, 2)
        b.strip_bar(strips[0::2], top - finger + 0.6, strips[4 * row])
        b.drop("vss", strips[4 * row], top - finger + 0.6, 2)
    return strips[-1] + 0.3


def series_stack(b, spec, x0, edge, facing, start, end, gate, columns=4):
    # 16 devices folded into columns, down the first, up the second and so on, so every
    # junction between columns is a short bar at one end
    kind, width, fingers = spec
    finger = um(width) / fingers
    gap = 0.8
    rows = 16 // columns
    pitch = 2.34 + 1.0
    lefts = [x0 + pitch * column for column in range(columns)]
    middles = [lefts[column] + 2.84 for column in range(0, columns, 2)]
    for index in range(16):
        column, place = divmod(index, rows)
        slot = place if column % 2 == 0 else rows - 1 - place
        top = edge - facing * slot * (finger + gap)
        strips, gates, _ = b.device(kind, width, "0.13u", fingers, lefts[column], top, facing)
        bottom = top - facing * finger
        # odd strips reach the earlier device, even strips the later one
        for k, sx in enumerate(strips):
            toward_channel = (k % 2 == 1) == (column % 2 == 0)
            if toward_channel:
                b.box(METAL[1], sx - 0.08, top, sx + 0.08, top + facing * gap / 2)
            else:
                b.box(METAL[1], sx - 0.08, bottom, sx + 0.08, bottom - facing * gap / 2)
        # one poly bar across all columns in each gap, contacted at the gate lines
        if column == 0 and slot < rows - 1:
            near = bottom - facing * 0.18
            far = bottom - facing * (gap - 0.18)
            b.box(GATPOLY, x0 + 0.34, near, lefts[-1] + 2.0, far)
            for middle in middles:
                b.contact(middle, bottom - facing * gap / 2)

    def bar(first, last, y):
        b.box(METAL[1], lefts[first] + 0.07, y - 0.1, lefts[last] + 2.27, y + 0.1)

    for slot in range(rows - 1):
        y = edge - facing * (slot * (finger + gap) + finger + gap / 2)
        for column in range(columns):
            bar(column, column, y)
    near_end = edge + facing * gap / 2
    far_end = edge - facing * ((rows - 1) * (finger + gap) + finger + gap / 2)
    bar(0, 0, near_end)
    for column in range(1, columns - 1, 2):
        bar(column, column + 1, near_end)
    bar(columns - 1, columns - 1, near_end)
    for column in range(0, columns, 2):
        bar(column, column + 1, far_end)
    if kind == "pmos":
        extent = edge - facing * (rows * (finger + gap) - gap)
        for left in lefts:
            b.box(PSD, left - 0.18, min(edge, extent) - 0.3, left + 2.52, max(edge, extent) + 0.3)

    # gate lines between column pairs, stopping above the far junctions
    lowest = edge - facing * ((rows - 1) * (finger + gap) - gap / 2)
    top_y = edge + facing * 0.9
    for middle in middles:
        b.box(METAL[1], middle - 0.13, min(lowest, top_y) - 0.13, middle + 0.13, max(lowest, top_y) + 0.13)
        b.drop(gate, middle, top_y, 1)
    b.drop(start, lefts[0] + 0.66, near_end, 1)
    b.drop(end, lefts[-1] + 1.68, near_end, 1)
    return lefts[-1] + 2.34


def unit_array(b, x0, y0):
    # rows from y0 upwards, dummy ring around UNIT_MAP
    rows = ["X" * (len(UNIT_MAP[0]) + 2)] + ["X" + row + "X" for row in UNIT_MAP] + ["X" * (len(UNIT_MAP[0]) + 2)]
    width = len(rows[0]) * UNIT_PITCH
    nets = ["dbank", "ubase", "unit3", "unit2", "unit1", "unit0", "vpb"]
    bus_x = {net: x0 + width + 0.6 + 0.6 * index for index, net in enumerate(nets)}
    bus_top = {net: None for net in nets}
    bus_low = {net: None for net in nets}
    yb = y0
    for row in rows:
        row_nets = []
        for symbol in row:
            net = UNIT_NET.get(symbol)
            if net and net not in row_nets:
                row_nets.append(net)
        ya = yb + 1.26
        # supply rail with the well tie under it
        b.box(METAL[1], x0 - 0.9, yb, x0 + width, yb + 0.46)
        b.box(ACTIV, x0 - 0.9, yb + 0.08, x0 + width - 0.2, yb + 0.38)
        x = x0 - 0.75
        while x < x0 + width - 0.4:
            b.contact(x, yb + 0.23)
            x += 0.5
        b.box(PSD, x0 + 0.08, ya - 0.3, x0 + (len(row) - 1) * UNIT_PITCH + 0.26 + 2.86, ya + 1.3)
        track = {net: ya + 1.45 + 0.55 * index for index, net in enumerate(row_nets)}
        for column, symbol in enumerate(row):
            x = x0 + column * UNIT_PITCH + 0.26
            width_text = TRIM if symbol == "T" else BANK_UNIT[1]
            strips, gates, finger = b.device(BANK_UNIT[0], width_text, BANK_UNIT[2], 1, x, ya, -1)
            mid = b.gate_bar(gates, ya, -1, (gates[0][0] + gates[0][1]) / 2)
            gx = (gates[0][0] + gates[0][1]) / 2
            b.box(METAL[1], strips[0] - 0.08, yb + 0.2, strips[0] + 0.08, ya + 0.1)
            if symbol == "X":
                b.box(METAL[1], gx - 0.13, yb + 0.2, gx + 0.13, mid)
                b.box(METAL[1], strips[1] - 0.08, yb + 0.2, strips[1] + 0.08, ya + 0.1)
                continue
            b.box(VIA[1], gx - 0.095, mid - 0.095, gx + 0.095, mid + 0.095)
            ty = track[UNIT_NET[symbol]]
            b.box(METAL[1], strips[1] - 0.08, ya, strips[1] + 0.08, ty)
            b.box(METAL[1], strips[1] - 0.145, ty - 0.145, strips[1] + 0.145, ty + 0.145)
            b.box(VIA[1], strips[1] - 0.095, ty - 0.095, strips[1] + 0.095, ty + 0.095)
        if row_nets:
            first = x0 + UNIT_PITCH + 0.26
            b.wire(2, first, ya - 0.36, bus_x["vpb"], ya - 0.36, 0.3)
            b.box(VIA[2], bus_x["vpb"] - 0.095, ya - 0.36 - 0.095, bus_x["vpb"] + 0.095, ya - 0.36 + 0.095)
            bus_top["vpb"] = ya - 0.36
            if bus_low["vpb"] is None:
                bus_low["vpb"] = ya - 0.36
        for net, ty in track.items():
            b.wire(2, first, ty, bus_x[net], ty, 0.3)
            b.box(VIA[2], bus_x[net] - 0.095, ty - 0.095, bus_x[net] + 0.095, ty + 0.095)
            bus_top[net] = ty
            if bus_low[net] is None:
                bus_low[net] = ty
        yb = ya + 1.45 + 0.55 * max(len(row_nets), 1) + 0.2
    top = yb
    for net in nets:
        b.box(METAL[3], bus_x[net] - 0.1, bus_low[net] - 0.4, bus_x[net] + 0.1, bus_top[net] + 0.4)
        b.drop(net, bus_x[net], bus_low[net], 3)
    b.drop("vdd", x0 - 0.7, y0 + 0.23, 1)
    return bus_x["vpb"] + 0.6, top


def tap_strip(b, x1, x2, y, kind):
    # substrate or well tie, Activ 0.4 high with its Metal1
    b.box(ACTIV, x1, y, x2, y + 0.4)
    if kind == "p":
        b.box(PSD, x1 - 0.1, y - 0.1, x2 + 0.1, y + 0.5)
    b.box(METAL[1], x1, y - 0.05, x2, y + 0.45)
    x = x1 + 0.15
    while x < x2 - 0.15:
        b.contact(x, y + 0.2)
        x += 0.5


def tap_column(b, x, y1, y2, kind):
    b.box(ACTIV, x, y1, x + 0.4, y2)
    if kind == "p":
        b.box(PSD, x - 0.1, y1, x + 0.5, y2)
    b.box(METAL[1], x, y1, x + 0.4, y2)
    y = y1 + 0.3
    while y < y2 - 0.3:
        b.contact(x + 0.2, y)
        y += 0.5


def draw_bank():
    b = Bank()
    edge_low = -1.8
    edge_high = CHANNEL_TOP + 1.6
    n_height = 4 * (um(BANK_NSTACK[1]) / BANK_NSTACK[2] + 0.8)
    p_height = 4 * (um(BANK_PSTACK[1]) / BANK_PSTACK[2] + 0.8)
    low = edge_low - 0.5 - n_height - 1.0

    # kit gates, west end of the lower half
    x = 0.0
    base = edge_low - 4.0
    for name, pins in GATES:
        cell_width, places = GATE_PINS[name]
        b.stdcell(name, x, base)
        for pin, net in pins.items():
            px, py, drop_x = places[pin]
            b.box(VIA[1], x + px - 0.095, base + py - 0.095, x + px + 0.095, base + py + 0.095)
            b.box(METAL[2], x + min(px, drop_x) - 0.195, base + py - 0.195, x + max(px, drop_x) + 0.195, base + py + 0.195)
            b.drop(net, x + drop_x, base + py, 2)
        x += cell_width
    gates_end = x
    b.box(METAL[1], -1.2, base - 0.22, 0.0, base + 0.22)
    b.box(METAL[1], -0.6, base + 3.56, 0.0, base + 4.0)
    b.drop("vss", -1.0, base, 1)
    b.drop("vdd", -0.4, base + 3.78, 1)

    # lower half: switches, reference pair, vbn diode and its copy, ties beside the stacks
    x = switch_row(b, NMOS_SWITCHES, "nmos", gates_end + 1.0, edge_low, 1)
    x = reference_pair(b, x + 0.6, edge_low)
    tap_column(b, x + 0.4, low + 0.4, -0.6, "p")
    x = series_stack(b, BANK_NSTACK, x + 1.6, edge_low - 0.5, 1, "dn", "vss", "vbn")
    tap_column(b, x + 0.6, low + 0.4, -0.6, "p")
    east_low = series_stack(b, BANK_NSTACK, x + 1.8, edge_low - 0.5, 1, "dc", "vss", "vbn")

    # upper half: unit array, switches, vbp diode
    x, array_top = unit_array(b, 0.9, edge_high)
    x = switch_row(b, PMOS_SWITCHES, "pmos", x + 0.4, edge_high + 0.2, -1)
    high = max(array_top, edge_high + 0.6 + p_height + 0.6)
    tap_column(b, x + 0.4, CHANNEL_TOP + 0.9, high, "n")
    east_high = series_stack(b, BANK_PSTACK, x + 1.6, edge_high + 0.6, -1, "dp", "vdd", "vbp")

    # ties along both sides of each half, joined by the columns and the array's strap
    east = max(east_low, east_high) + 1.0
    tap_strip(b, -1.6, east, low, "p")
    tap_strip(b, gates_end + 0.4, east, -0.6, "p")
    tap_strip(b, 0.0, east - 0.4, CHANNEL_TOP + 0.5, "n")
    tap_strip(b, 0.0, east - 0.4, high, "n")
    b.box(METAL[1], 0.0, CHANNEL_TOP + 0.45, 0.4, high + 0.45)
    b.drop("vss", -1.45, low + 0.2, 1)
    b.box(NWELL, -0.6, CHANNEL_TOP + 0.2, east, high + 0.8)

    # channel tracks, ports on its ends
    for net in TRACKS:
        xs = b.drops[net]
        if not xs:
            continue
        left = -2.0 if net in WEST_PORTS else min(xs)
        right = east if net in EAST_PORTS else max(xs)
        y = b.track_y(net)
        b.box(METAL[4], left - 0.15, y - 0.15, right + 0.15, y + 0.15)
        if net in WEST_PORTS:
            b.label(4, net, left, y)
        if net in EAST_PORTS:
            b.label(4, net, right, y)
    return b


def main():
    line = draw_line()
    line.write(os.path.join(OUT, "pp_line.gds"))
    bank = draw_bank()
    bank.write(os.path.join(OUT, "pp_bank.gds"))


if __name__ == "__main__":
    main()
