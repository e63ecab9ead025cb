# Drawing primitives on the SKY130 layers

import klayout.db as db

WRES = 0.35

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "nwell": (64, 20), "lvtn": (125, 44),
    "met1pin": (68, 16), "met2pin": (69, 16), "met3pin": (70, 16), "met4pin": (71, 16), "met5pin": (72, 16),
}

# Cut size, spacing, lower and upper enclosure
VIAS = {
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
METALS = ["met1", "met2", "met3", "met4", "met5"]
GRID = 0.005

# Resistor heads, as the kit's res_high_po generator draws them
HEAD = 2.16
HEAD_OVERLAP = 0.08

# Contacted source and drain strip between gates
SD = 0.29

# Implant enclosure of diffusion, well enclosure of p+ diffusion and of an n-tap
IMPLANT = 0.125
WELL = 0.18
LVT = 0.18

# The met4 top plate of a MIM stays 2 um inside the capm edge, so that the
# bottom plate shields its fringe.
TOP_INSET = 2.0


def snap(value):
    return round(value / GRID) * GRID


def resistor_span(length):
    return 2 * (HEAD - HEAD_OVERLAP) + length


class Drawing:
    def __init__(self, layout, cell, trans=db.DTrans()):
        self.layout = layout
        self.cell = cell
        self.trans = trans

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(index).insert(box.transformed(self.trans))

    def pin(self, layer, text, x, y, size):
        # Label a port on a pin shape
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DText(text, self.trans * db.DTrans(snap(x), snap(y))))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        # Fill an area with centred cuts
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        # Snap the first cut only, so that every pitch stays exact
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * pitch)
                y = snap(bottom + row * pitch)
                self.box(layer, x, y, x + size, y + size)

    def stack(self, x0, y0, x1, y1, low, high):
        # Stack metals and vias over one area
        first = METALS.index(low)
        last = METALS.index(high)
        for level in range(first, last + 1):
            self.box(METALS[level], x0, y0, x1, y1)
        for level in range(first, last):
            name = "via%d" % (level + 1)
            size, space, below, above = VIAS[name]
            margin = max(below, above)
            self.cuts(name, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)

    def via1(self, x, y):
        # Drop one via1 with its pads
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
        self.box("met2", x - 0.15, y - 0.16, x + 0.15, y + 0.16)

    def resistor(self, x0, y0, length, near_metal=True):
        # Draw a straight res_high_po along x and return its far end
        body = x0 + HEAD - HEAD_OVERLAP
        x1 = x0 + resistor_span(length)
        self.box("poly", x0, y0, x1, y0 + WRES)
        self.box("polyres", body, y0, body + length, y0 + WRES)
        self.box("rpm", x0 - 0.2, y0 - 0.46, x1 + 0.2, y0 + WRES + 0.46)
        self.box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y0 + WRES + 0.11)
        self.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y0 + WRES + 0.095)
        for left in (x0, x1 - HEAD):
            self.box("licon", left + 0.08, y0 + 0.08, left + 2.08, y0 + 0.27)
            self.box("li", left, y0, left + HEAD, y0 + WRES)
            if near_metal or left > x0:
                self.cuts("mcon", left + 0.1, y0 + 0.09, left + HEAD - 0.1, y0 + 0.26, 0.17, 0.19)
                self.box("met1", left + 0.03, y0 + 0.05, left + HEAD - 0.03, y0 + 0.30)
        return x1

    def tap(self, x0, y0, x1, y1):
        # Draw a p-tap up to met1
        self.box("tap", x0, y0, x1, y1)
        self.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
        self.box("li", x0, y0, x1, y1)
        self.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)
        self.box("met1", x0, y0, x1, y1)

    def ntap(self, x0, y0, x1, y1):
        # Draw an n-tap up to met1 inside its own well
        self.box("tap", x0, y0, x1, y1)
        self.box("nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        self.box("nwell", x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL)
        self.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
        self.box("li", x0, y0, x1, y1)
        self.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)
        self.box("met1", x0, y0, x1, y1)

    def mos(self, x0, y0, width, length, gates, kind, lvt=False, well=True):
        """Draw a row of vertical gates across one diffusion, with a contacted strip before,
        between and after them, and return the centres of the strips and of the gates."""
        span = (gates + 1) * SD + gates * length
        self.box("diff", x0, y0, x0 + span, y0 + width)
        implant = "nsdm" if kind == "n" else "psdm"
        self.box(implant, x0 - IMPLANT, y0 - IMPLANT, x0 + span + IMPLANT, y0 + width + IMPLANT)
        if kind == "p" and well:
            self.box("nwell", x0 - WELL, y0 - WELL, x0 + span + WELL, y0 + width + WELL)
        if lvt:
            self.box("lvtn", x0 - LVT, y0 - LVT, x0 + span + LVT, y0 + width + LVT)
        strips = [x0 + index * (SD + length) + SD / 2 for index in range(gates + 1)]
        centres = [x0 + SD + index * (SD + length) + length / 2 for index in range(gates)]

        # Contact every strip from li to met1
        for x in strips:
            self.cuts("licon", x - 0.085, y0 + 0.1, x + 0.085, y0 + width - 0.1, 0.17, 0.17)
            self.box("li", x - 0.085, y0 + 0.02, x + 0.085, y0 + width - 0.02)
            self.cuts("mcon", x - 0.085, y0 + 0.1, x + 0.085, y0 + width - 0.1, 0.17, 0.19)
            self.box("met1", x - 0.115, y0 + 0.04, x + 0.115, y0 + width - 0.04)

        # Gates with their end caps
        for x in centres:
            self.box("poly", x - length / 2, y0 - 0.13, x + length / 2, y0 + width + 0.13)
        return strips, centres

    def poly_contact(self, x, y, npc=True):
        # Contact poly to li, inside its own npc unless a shared one covers it
        self.box("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        if npc:
            self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)

    def li_to_met1(self, x, y):
        # Drop one mcon with its li and met1 pads
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def mim(self, x0, y0, width, length):
        # Draw a cap_mim_m3_1 with its met3 bottom plate and met4 top plate
        self.box("capm", x0, y0, x0 + width, y0 + length)
        self.box("met3", x0 - 0.2, y0 - 0.2, x0 + width + 0.2, y0 + length + 0.2)
        inset = TOP_INSET + 0.1
        self.cuts("via3", x0 + inset, y0 + inset, x0 + width - inset, y0 + length - inset, 0.2, 0.2)
        self.box("met4", x0 + TOP_INSET, y0 + TOP_INSET, x0 + width - TOP_INSET, y0 + length - TOP_INSET)


# LEF view

PIN_LAYERS = {"met1pin": "met1", "met2pin": "met2", "met3pin": "met3", "met4pin": "met4", "met5pin": "met5"}
LEF_METALS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5"}


def rect_lines(region, scale):
    lines = []
    for polygon in region.each():
        if polygon.is_box():
            box = polygon.bbox()
            lines.append("      RECT %.3f %.3f %.3f %.3f ;" % (box.left * scale, box.bottom * scale,
                                                               box.right * scale, box.top * scale))
        else:
            points = " ".join("%.3f %.3f" % (point.x * scale, point.y * scale) for point in polygon.each_point_hull())
            lines.append("      POLYGON %s ;" % points)
    return lines


def write_lef(layout, cell, path, pins, generator):
    """Write a block LEF of cell: each labelled pin shape as its PIN, the rest of the
    metal as OBS. pins maps each port to its DIRECTION and USE."""
    scale = layout.dbu
    bbox = cell.bbox()
    if bbox.left != 0 or bbox.bottom != 0:
        raise ValueError("%s starts at (%g, %g), not at the origin" % (cell.name, bbox.left * scale, bbox.bottom * scale))
    found = {}
    for pin_layer, metal in PIN_LAYERS.items():
        index = layout.find_layer(*LAYERS[pin_layer]) if pin_layer in LAYERS else None
        if index is None:
            continue
        shapes = db.Region(cell.begin_shapes_rec(index))
        for text in cell.shapes(index).each():
            if not text.is_text():
                continue
            name = text.text_string
            point = db.Point(text.text_trans.disp.x, text.text_trans.disp.y)
            touched = shapes.interacting(db.Region(db.Box(point, point).enlarged(1)))
            found.setdefault(name, []).append((metal, touched.merged()))
    missing = sorted(set(pins) - set(found))
    if missing:
        raise ValueError("no labelled pin shape for " + ", ".join(missing))

    lines = ["# Generated by %s from the drawn layout, do not edit." % generator,
             "VERSION 5.7 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             "MACRO %s" % cell.name, "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             "  SIZE %.3f BY %.3f ;" % (bbox.width() * scale, bbox.height() * scale)]
    pin_area = {metal: db.Region() for metal in LEF_METALS}
    for name, (direction, use) in pins.items():
        lines += ["  PIN %s" % name, "    DIRECTION %s ;" % direction, "    USE %s ;" % use, "    PORT"]
        for metal, region in found[name]:
            lines.append("      LAYER %s ;" % LEF_METALS[metal])
            lines += rect_lines(region, scale)
            pin_area[metal] += region
        lines += ["    END", "  END %s" % name]

    # Everything else on the metals is an obstruction
    lines.append("  OBS")
    for metal in LEF_METALS:
        index = layout.find_layer(*LAYERS[metal])
        if index is None:
            continue
        region = (db.Region(cell.begin_shapes_rec(index)).merged() - pin_area[metal]).merged()
        if region.is_empty():
            continue
        lines.append("      LAYER %s ;" % LEF_METALS[metal])
        lines += rect_lines(region, scale)
    lines += ["  END", "END %s" % cell.name, "", "END LIBRARY", ""]
    with open(path, "w") as stream:
        stream.write("\n".join(lines))
