"""Layout of array_side: 32 unit cells in two mirrored rows of 16, capacitors meeting in the middle.

Run from the project's root with a Python that has the klayout module. Writes build/gds/array_side.gds.
"""

import sys
from pathlib import Path

import klayout.db as db

# device sizes of circuits/array_side.spice, in um (width is the total over the fingers)
PMOS_SWITCH = (11.52, 4)
NMOS_SWITCH = (4.08, 2)
PMOS_GP_DRIVER = 4.2
NMOS_GP_DRIVER = 2.4
PMOS_GN_DRIVER = 2.24
NMOS_GN_DRIVER = 1.2
CAP_SIDE = 4.91
GATE_LENGTH = 0.15

PITCH = 12.0
COLUMNS = 16
CELLS = 2 * COLUMNS
CAP_GAP = 2.0
TOP_CELL = "array_side"
OUTPUT = Path("build/gds/array_side.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met4": (71, 5)}

CONTACT = 0.17
CONTACT_PITCH = 0.34
END_SD = 0.29
MID_SD = 0.33
POLY_END = 0.13


def placement():
    """Column and row of each cell index, row +1 above the middle and -1 below.

    Groups of four spiral out from the two middle columns, each group a symmetric quad,
    so every prefix of the thermometer order stays centred.

    There is no ring of dummy units. The met4 sheet and the rails run half a pitch past the
    end columns, so an end unit sees the same top-plate overlap as an inner one (within
    0.03 fF in extraction), and the end columns are the last group, whose four units are
    added together.
    """
    places = []
    for group in range(COLUMNS // 2):
        left = COLUMNS // 2 - 1 - group
        right = COLUMNS // 2 + group
        places += [(left, 1), (right, -1), (right, 1), (left, -1)]
    return places


def cap_centre(column, row):
    x = (column + 0.5) * PITCH
    y = row * (CAP_GAP / 2 + CAP_SIDE / 2)
    return x, y


def prefix_offsets():
    """Distance of each prefix's capacitor centroid from the array centre, in pitches."""
    centre = (COLUMNS * PITCH / 2, 0.0)
    offsets = []
    sum_x = sum_y = 0.0
    for count, (column, row) in enumerate(placement(), start=1):
        x, y = cap_centre(column, row)
        sum_x += x
        sum_y += y
        dx = sum_x / count - centre[0]
        dy = sum_y / count - centre[1]
        offsets.append((dx * dx + dy * dy) ** 0.5 / PITCH)
    return offsets


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP_CELL)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_index = {name: self.layout.layer(*spec) for name, spec in LABELS.items()}
        self.flip = 1

    def y(self, value):
        return value * self.flip

    def box(self, layer, x0, y0, x1, y1):
        ya, yb = sorted((self.y(y0), self.y(y1)))
        box = db.DBox(min(x0, x1), ya, max(x0, x1), yb)
        self.top.shapes(self.index[layer]).insert(box)

    def label(self, layer, text, x, y):
        self.top.shapes(self.label_index[layer]).insert(db.DText(text, db.DTrans(x, self.y(y))))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def contact_column(self, layer, x, y0, y1, pitch=CONTACT_PITCH, side=CONTACT):
        """Contacts centred in x, spread evenly between y0 and y1 with at least the given pitch."""
        count = max(1, int((y1 - y0 - side) / pitch + 1e-6) + 1)
        span = (count - 1) * pitch
        first = (y0 + y1) / 2 - span / 2
        for index in range(count):
            self.square(layer, x, first + index * pitch, side)

    def contact_row(self, layer, x0, x1, y, pitch, side=CONTACT):
        count = max(1, int((x1 - x0 - side) / pitch + 1e-6) + 1)
        span = (count - 1) * pitch
        first = (x0 + x1) / 2 - span / 2
        for index in range(count):
            self.square(layer, first + index * pitch, y, side)

    def poly_pad(self, x, y):
        """Poly contact up to li, centred at (x, y)."""
        self.square("poly", x, y, 0.33)
        self.square("licon", x, y, CONTACT)
        self.square("npc", x, y, CONTACT + 0.2)
        self.square("li", x, y, 0.33)

    def mosfet(self, kind, xc, y0, width, fingers, low_vt=False):
        """Fingers with vertical poly over a diffusion from y0 to y0 + width.

        Returns the x of each source/drain column (left to right) and of each gate.
        """
        finger = width / fingers
        length = 2 * END_SD + fingers * GATE_LENGTH + (fingers - 1) * MID_SD
        left = xc - length / 2
        y1 = y0 + finger
        self.box("diff", left, y0, left + length, y1)
        implant = "nsdm" if kind == "n" else "psdm"
        self.box(implant, left - 0.125, y0 - 0.125, left + length + 0.125, y1 + 0.125)

        columns = []
        gates = []
        x = left
        for index in range(fingers + 1):
            sd = END_SD if index in (0, fingers) else MID_SD
            centre = x + sd / 2
            columns.append(centre)
            self.contact_column("licon", centre, y0 + 0.06, y1 - 0.06)
            self.box("li", centre - CONTACT / 2, y0 - 0.02, centre + CONTACT / 2, y1 + 0.02)
            x += sd
            if index < fingers:
                gates.append(x + GATE_LENGTH / 2)
                x += GATE_LENGTH
        if low_vt:
            self.box("lvtn", gates[0] - GATE_LENGTH / 2 - 0.18, y0 - 0.18,
                     gates[-1] + GATE_LENGTH / 2 + 0.18, y1 + 0.18)
        return columns, gates


def draw_cell(drawing, column, row, index):
    drawing.flip = row
    xs = (column + 0.5) * PITCH
    n_width, n_fingers = NMOS_SWITCH
    p_width, p_fingers = PMOS_SWITCH
    n_top = ROW["n_top"]
    n_bottom = n_top - n_width / n_fingers
    p_bottom = ROW["p_bottom"]
    p_top = p_bottom + p_width / p_fingers

    # switches, gates joined by a poly bar on the side facing the other band
    n_cols, n_gates = drawing.mosfet("n", xs, n_bottom, n_width, n_fingers, low_vt=True)
    p_cols, p_gates = drawing.mosfet("p", xs, p_bottom, p_width, p_fingers)
    n_bar = n_top + 0.15
    p_bar = p_bottom - 0.6
    n_pad = n_cols[0] - 0.145 - 0.54
    p_pad = p_cols[-1] + 0.145 + 0.54
    for gate in n_gates:
        drawing.box("poly", gate - GATE_LENGTH / 2, n_bottom - POLY_END, gate + GATE_LENGTH / 2, n_bar + 0.33)
    for gate in p_gates:
        drawing.box("poly", gate - GATE_LENGTH / 2, p_bar, gate + GATE_LENGTH / 2, p_top + POLY_END)
    drawing.box("poly", n_pad - 0.165, n_bar, n_gates[-1] + GATE_LENGTH / 2, n_bar + 0.33)
    drawing.box("poly", p_gates[0] - GATE_LENGTH / 2, p_bar, p_pad + 0.165, p_bar + 0.33)
    drawing.poly_pad(n_pad, n_bar + 0.165)
    drawing.poly_pad(p_pad, p_bar + 0.165)

    # sources down and up to the rails
    for x in n_cols[0::2]:
        drawing.box("li", x - CONTACT / 2, ROW["vss_li"][0], x + CONTACT / 2, n_bottom)
    for x in p_cols[0::2]:
        drawing.box("li", x - CONTACT / 2, p_top, x + CONTACT / 2, ROW["vdd_li"][1])

    # plate: drains on met1, joined across the gap between the bands
    join = (n_top + p_bottom) / 2
    for x in n_cols[1::2]:
        drawing.box("met1", x - 0.16, n_bottom - 0.02, x + 0.16, join + 0.16)
        drawing.contact_column("mcon", x, n_bottom + 0.4, n_top - 0.1, pitch=0.36)
    for x in p_cols[1::2]:
        drawing.box("met1", x - 0.16, join - 0.16, x + 0.16, p_top + 0.02)
        drawing.contact_column("mcon", x, p_bottom + 0.1, p_top - 0.1, pitch=0.36)
    drains = n_cols[1::2] + p_cols[1::2]
    drawing.box("met1", min(drains) - 0.16, join - 0.16, max(drains) + 0.16, join + 0.16)

    # capacitor, top plate on met4 and bottom plate on met3
    cap_y0 = CAP_GAP / 2
    cap_y1 = cap_y0 + CAP_SIDE
    drawing.box("capm", xs - CAP_SIDE / 2, cap_y0, xs + CAP_SIDE / 2, cap_y1)
    drawing.box("met3", xs - CAP_SIDE / 2 - 0.2, cap_y0 - 0.2, xs + CAP_SIDE / 2 + 0.2, cap_y1 + 0.2)
    count = int((CAP_SIDE - 2 * 0.36 - 0.2) / 0.8) + 1
    span = (count - 1) * 0.8
    for i in range(count):
        for j in range(count):
            drawing.square("via3", xs - span / 2 + i * 0.8, (cap_y0 + cap_y1) / 2 - span / 2 + j * 0.8, 0.2)

    # bottom plate up to the nearest nmos drain
    strap = min(n_cols[1::2], key=lambda x: abs(x - xs))
    via2_y = cap_y1 + 0.8
    drawing.box("met3", strap - 0.3, cap_y1, strap + 0.3, via2_y + 0.3)
    drawing.square("via2", strap, via2_y, 0.2)
    drawing.box("met2", strap - 0.15, via2_y - 0.185, strap + 0.15, n_bottom + 0.4)
    drawing.square("via", strap, n_bottom + 0.2, 0.15)

    # drivers: gp driver right of the switches, gn driver left, drains facing the switches
    pad_y = (n_bar + 0.33 + p_bar) / 2
    offset = max(3.0, max(abs(p_pad - xs), abs(n_pad - xs)) + 1.8)
    for xc, p_width, n_width, toward, bar_y, bar_x, name in (
            (xs + offset, PMOS_GP_DRIVER, NMOS_GP_DRIVER, -1, p_bar, p_pad, "gp_pre"),
            (xs - offset, PMOS_GN_DRIVER, NMOS_GN_DRIVER, 1, n_bar, n_pad, "gn_pre")):
        n_cols_d, n_gate = drawing.mosfet("n", xc, n_top - n_width, n_width, 1)
        p_cols_d, _ = drawing.mosfet("p", xc, p_bottom, p_width, 1)
        drawing.box("poly", xc - GATE_LENGTH / 2, n_top - n_width - POLY_END,
                    xc + GATE_LENGTH / 2, p_bottom + p_width + POLY_END)
        drain_x = n_cols_d[0] if toward < 0 else n_cols_d[1]
        source_x = n_cols_d[1] if toward < 0 else n_cols_d[0]
        drawing.box("li", drain_x - CONTACT / 2, n_top - n_width, drain_x + CONTACT / 2, p_bottom + p_width)
        drawing.box("li", source_x - CONTACT / 2, ROW["vss_li"][0], source_x + CONTACT / 2, n_top - n_width)
        drawing.box("li", source_x - CONTACT / 2, p_bottom + p_width, source_x + CONTACT / 2, ROW["vdd_li"][1])

        # output to the switch gate bar
        drawing.box("li", min(bar_x, drain_x), bar_y, max(bar_x, drain_x), bar_y + 0.33)

        # input pad on the source side, up to met2 and out to the row edge
        pad_x = xc - toward * 0.29
        drawing.box("poly", min(xc, pad_x), pad_y - 0.165, max(xc, pad_x), pad_y + 0.165)
        drawing.poly_pad(pad_x, pad_y)
        drawing.square("mcon", pad_x, pad_y, CONTACT)
        drawing.square("met1", pad_x, pad_y, 0.34)
        drawing.square("via", pad_x, pad_y, 0.15)
        edge = ROW["edge"]
        drawing.box("met2", pad_x - 0.15, pad_y - 0.17, pad_x + 0.15, edge)
        drawing.label("met2", f"{name}{index}", pad_x, edge - 0.15)


def row_geometry():
    """Heights of one row, measured outward from the middle of the array."""
    n_switch = NMOS_SWITCH[0] / NMOS_SWITCH[1]
    p_switch = PMOS_SWITCH[0] / PMOS_SWITCH[1]
    n_height = max(n_switch, NMOS_GP_DRIVER, NMOS_GN_DRIVER)
    p_height = max(p_switch, PMOS_GP_DRIVER, PMOS_GN_DRIVER)
    vss_tap = CAP_GAP / 2 + CAP_SIDE + 2.1
    n_top = vss_tap + 0.41 + 0.7 + n_height
    p_bottom = n_top + 2.8
    vdd_tap = p_bottom + p_height + 0.7
    return {
        "vss_tap": (vss_tap, vss_tap + 0.41),
        "vss_li": (vss_tap - 0.05, vss_tap + 0.46),
        "vss_met1": (vss_tap - 0.1, vss_tap + 0.51),
        "n_top": n_top,
        "p_bottom": p_bottom,
        "nwell": (p_bottom - 0.8, vdd_tap + 0.41 + 0.4),
        "vdd_tap": (vdd_tap, vdd_tap + 0.41),
        "vdd_li": (vdd_tap - 0.05, vdd_tap + 0.46),
        "vdd_met1": (vdd_tap - 0.1, vdd_tap + 0.51),
        "edge": vdd_tap + 0.41 + 0.8,
    }


ROW = row_geometry()


def draw_rails(drawing, row):
    drawing.flip = row
    width = COLUMNS * PITCH
    for net, implant in (("vss", "psdm"), ("vdd", "nsdm")):
        tap0, tap1 = ROW[f"{net}_tap"]
        drawing.box("tap", -0.5, tap0, width + 0.5, tap1)
        drawing.box(implant, -0.625, tap0 - 0.125, width + 0.625, tap1 + 0.125)
        li0, li1 = ROW[f"{net}_li"]
        drawing.box("li", -0.5, li0, width + 0.5, li1)
        drawing.contact_row("licon", -0.4, width + 0.4, (tap0 + tap1) / 2, 0.5)
        drawing.contact_row("mcon", -0.4, width + 0.4, (li0 + li1) / 2, 0.5)
    well0, well1 = ROW["nwell"]
    drawing.box("nwell", -1.0, well0, width + 1.0, well1)

    # rails on met1, each joined to its twin of the other row by straps at both ends
    for net, reach in (("vss", 2.0), ("vdd", 4.3)):
        m0, m1 = ROW[f"{net}_met1"]
        drawing.box("met1", -reach - 0.3, m0, width + reach + 0.3, m1)
        for x in (-reach, width + reach):
            drawing.box("met1", x - 0.3, 0.0, x + 0.3, m1)
        if row > 0:
            drawing.label("met1", net, -reach, (m0 + m1) / 2)


def draw():
    drawing = Drawing()
    for row in (1, -1):
        draw_rails(drawing, row)
    for index, (column, row) in enumerate(placement()):
        draw_cell(drawing, column, row, index)

    # top plate: one met4 sheet over every capacitor, kept wide for a low bus resistance
    # the sheet runs half a gap past the end columns, so the end units see the same rim overlap as the rest
    drawing.flip = 1
    reach = CAP_GAP / 2 + CAP_SIDE
    drawing.box("met4", 0.0, -reach, COLUMNS * PITCH, reach)
    drawing.label("met4", "top", PITCH / 2, 0.0)
    return drawing.layout


def main(argv):
    output = Path(argv[1]) if len(argv) > 1 else OUTPUT
    layout = draw()
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    worst = max(prefix_offsets())
    print(f"wrote {output}: {CELLS} cells, worst prefix centroid {worst:.3f} pitch")


if __name__ == "__main__":
    main(sys.argv)
