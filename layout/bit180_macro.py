# bit180 macro layout

import sys
from pathlib import Path

import klayout.db as db

import gate_driver
import lattice_core
import regulator
from drawing import Drawing, write_lef

# Floorplan
# The core sits in the lower right, the regulator in the upper left. Both lie on
# the core's anti-diagonal mirror, which exchanges every series arm with a cross
# arm and RFIN_P with RFIN_N, so each lead has its mirror image: IND1 and IND4 are
# short, IND2 and IND3 run past the regulator to the edge, and RFOUT_N leaves on
# both of its sides. The phase difference and the isolation rest on that mirror.
SIDE = lattice_core.SIDE
NEAR = 4.0
FAR = 186.0
EDGE = NEAR + SIDE + FAR
CORE = (FAR, NEAR)
REGULATOR_SIZE = (regulator.RIGHT + 2 * regulator.MARGIN, regulator.TOP + 2 * regulator.MARGIN)
REGULATOR = (0.0, EDGE - REGULATOR_SIZE[1])
DRIVER = (170.0, 94.0)

# Leads on met5, 1.6 um wide
LEAD = 1.6

# Control and supply tracks on met4 below the regulator, with met3 verticals
# coming down to them from the regulator and up to them from the driver
TRACK = 0.6
TRACKS = {"VREF": 122.0, "EN": 120.5, "VDD": 119.0, "STATE": 117.5, "ENB": 116.0, "VREG": 114.5}
VERTICAL = 0.4
VSS_RAIL = (105.0, 106.5)

# Driver pins in its own frame: where each net leaves it on met3
DRIVER_UP = {"EN": (0.5, 2.975), "VDD": (1.69, 8.875), "ENB": (2.7, 3.525), "STATE": (3.85, 2.975),
             "VREG": (5.5, 8.875)}
DRIVER_S1 = (5.4, 2.975)
DRIVER_S2 = (6.01, 3.98)

# Regulator pins in its own frame
REG_MARGIN = regulator.MARGIN
REG_VREF = (100.0, regulator.track("VREF") + REG_MARGIN)
REG_ENB = (125.0, regulator.track("ENB") + REG_MARGIN)
REG_VREG_TAB = (129.625, 130.625, 10.625)
REG_VDD_TAB = (142.625, 143.625, 20.725)
REG_VDD_DOWN = 148.2

# Core's left edge tracks: S2 outside, S1 inside
CORE_S2_X = lattice_core.OUTER_Y + lattice_core.TRACK / 2
CORE_S1_X = lattice_core.INNER_Y + lattice_core.TRACK / 2


def mirror(box):
    # The core's anti-diagonal mirror in macro coordinates
    x0, y0, x1, y1 = box
    return (EDGE - y1, EDGE - x1, EDGE - y0, EDGE - x0)


class MacroDrawing(Drawing):
    def via(self, name, x, y, wide="x"):
        """Drop one cut of via1, via2 or via3 with its pads. The wide axis carries the
        larger enclosure, the other the smaller, so that a pad fits between neighbours."""
        size, small, large = {"via1": (0.15, 0.055, 0.085), "via2": (0.20, 0.04, 0.085),
                              "via3": (0.20, 0.06, 0.09)}[name]
        upper = {"via1": (0.055, 0.085), "via2": (0.065, 0.065), "via3": (0.065, 0.065)}[name]
        low, high = {"via1": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}[name]
        half = size / 2
        self.box(name, x - half, y - half, x + half, y + half)
        for layer, (across, along) in ((low, (small, large)), (high, upper)):
            ex, ey = (along, across) if wide == "x" else (across, along)
            self.box(layer, x - half - ex, y - half - ey, x + half + ex, y + half + ey)

    def stack_up(self, x, y, low, high, wide="x"):
        # Stack single cuts from one metal up to another at one point
        order = ["met1", "met2", "met3", "met4"]
        for level in range(order.index(low), order.index(high)):
            self.via("via%d" % (level + 1), x, y, wide)

    # Wires run half their width past both ends, so that every corner is filled
    def vertical(self, layer, x, y0, y1, width=VERTICAL):
        self.box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def horizontal(self, layer, y, x0, x1, width=VERTICAL):
        self.box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def pad(self, layer, x, y, size=0.5):
        # Widen a lone via pad to the metal's least area
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def lead(self, box):
        # Draw a met5 lead and its mirror image
        self.box("met5", *box)
        self.box("met5", *mirror(box))


def place(layout, top, name, origin):
    # Copy a block's GDS into the macro and place it
    source = db.Layout()
    source.read(str(Path("build/gds") / f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(*origin)))
    return cell


def label(layout, cell, name):
    """Where a block labels one of its ports. The macro lands its vias on the labels
    of the regulator's met1 ports, so that a block drawn anew is still met there."""
    found = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string == name:
                found.append((shape.text_trans.disp.x * layout.dbu, shape.text_trans.disp.y * layout.dbu))
    if len(found) != 1:
        raise ValueError("%s labels %s %d times, not once" % (cell.name, name, len(found)))
    return found[0]


def draw_leads(macro):
    cx, cy = CORE

    # IND1 down to the bottom edge through a via4, and IND4 by the mirror
    exit_x = (lattice_core.IND_EXIT[0] + lattice_core.IND_EXIT[1]) / 2 + cx
    for box in ((exit_x - 0.4, 1.0, exit_x + 0.4, cy + 0.5),):
        macro.box("met4", *box)
        macro.box("met4", *mirror(box))
    for box in ((exit_x - 0.59, 1.0, exit_x + 0.59, 2.18),):
        macro.box("met4", *box)
        macro.box("met4", *mirror(box))
        macro.box("via4", exit_x - 0.4, 1.19, exit_x + 0.4, 1.99)
        macro.box("via4", *mirror((exit_x - 0.4, 1.19, exit_x + 0.4, 1.99)))
    macro.lead((exit_x - LEAD / 2, 0.0, exit_x + LEAD / 2, 2.6))

    # IND3 left past the regulator to the left edge, and IND2 by the mirror
    exit_y = exit_x - cx + cy
    macro.box("met4", *(box := (cx - 3.0, exit_y - 0.4, cx + 0.5, exit_y + 0.4)))
    macro.box("met4", *mirror(box))
    macro.box("met4", *(box := (cx - 3.0, exit_y - 0.59, cx - 1.82, exit_y + 0.59)))
    macro.box("met4", *mirror(box))
    macro.box("via4", *(box := (cx - 2.81, exit_y - 0.4, cx - 2.01, exit_y + 0.4)))
    macro.box("via4", *mirror(box))
    macro.lead((0.0, exit_y - LEAD / 2, cx - 1.7, exit_y + LEAD / 2))

    # RFIN_P down from its drain riser, and RFIN_N right by the mirror
    riser = lattice_core.DRAIN_BUS
    macro.lead((cx + riser[0], 0.0, cx + riser[1], cy + lattice_core.Y_DRAIN))

    # RFOUT_P down and right from its corner square, RFOUT_N up and left from its own
    out_x = cx + lattice_core.X_MIM + lattice_core.WMIM + 3.1
    out_y = cy + lattice_core.Y_MIM + lattice_core.LMIM + 0.7
    macro.lead((out_x - LEAD / 2, 0.0, out_x + LEAD / 2, out_y))
    turned_x, turned_y = 2 * cx + SIDE - out_x, 2 * cy + SIDE - out_y
    macro.lead((turned_x - LEAD / 2, turned_y, turned_x + LEAD / 2, EDGE))

    # Label the RF ports and the inductor pins at the edges
    macro.pin("met5pin", "RFIN_P", cx + (riser[0] + riser[1]) / 2, 0.8, LEAD)
    macro.pin("met5pin", "RFIN_N", EDGE - 0.8, EDGE - cx - (riser[0] + riser[1]) / 2, LEAD)
    macro.pin("met5pin", "RFOUT_P", out_x, 0.8, LEAD)
    macro.pin("met5pin", "RFOUT_P", EDGE - 0.8, EDGE - out_x, LEAD)
    macro.pin("met5pin", "RFOUT_N", turned_x, EDGE - 0.8, LEAD)
    macro.pin("met5pin", "RFOUT_N", 0.8, EDGE - turned_x, LEAD)
    macro.pin("met5pin", "IND1", exit_x, 0.8, LEAD)
    macro.pin("met5pin", "IND4", EDGE - 0.8, EDGE - exit_x, LEAD)
    macro.pin("met5pin", "IND3", 0.8, exit_y, LEAD)
    macro.pin("met5pin", "IND2", EDGE - exit_y, EDGE - 0.8, LEAD)


def draw_controls(macro, ports):
    rx, ry = REGULATOR
    dx, dy = DRIVER
    cx, cy = CORE

    # Run the control and supply tracks from the left edge
    ends = {"VREF": (0.0, rx + REG_VREF[0]), "EN": (0.0, dx + DRIVER_UP["EN"][0]),
            "VDD": (0.0, dx + DRIVER_UP["VDD"][0]), "STATE": (0.0, dx + DRIVER_UP["STATE"][0]),
            "ENB": (rx + REG_ENB[0], dx + DRIVER_UP["ENB"][0]),
            "VREG": (rx + REG_VREG_TAB[0] + 0.5, dx + DRIVER_UP["VREG"][0])}
    for net, (x0, x1) in ends.items():
        macro.box("met4", x0 - (TRACK / 2 if x0 else 0.0), TRACKS[net] - TRACK / 2, x1 + TRACK / 2, TRACKS[net] + TRACK / 2)

    # Bring the regulator's ports down to their tracks
    for net, (x, y) in (("VREF", REG_VREF), ("ENB", REG_ENB)):
        macro.via("via2", rx + x, ry + y)
        macro.vertical("met3", rx + x, ry + y, TRACKS[net])
        macro.via("via3", rx + x, TRACKS[net], wide="y")
    enable = ports["EN"]
    macro.stack_up(rx + enable[0], ry + enable[1], "met1", "met3", wide="y")
    macro.vertical("met3", rx + enable[0], ry + enable[1], TRACKS["EN"])
    macro.via("via3", rx + enable[0], TRACKS["EN"], wide="y")
    low, high, bottom = REG_VREG_TAB
    macro.box("met3", rx + low, TRACKS["VREG"] - 0.3, rx + high, ry + bottom + 0.5)
    macro.via("via3", rx + (low + high) / 2, TRACKS["VREG"])
    low, high, bottom = REG_VDD_TAB
    macro.box("met3", rx + low, ry + bottom, rx + REG_VDD_DOWN + 0.5, ry + bottom + 1.0)
    macro.box("met3", rx + REG_VDD_DOWN - 0.5, TRACKS["VDD"] - 0.3, rx + REG_VDD_DOWN + 0.5, ry + bottom + 1.0)
    macro.via("via3", rx + REG_VDD_DOWN, TRACKS["VDD"])

    # Join the divider tap to the amplifier's input on met4 over the regulator
    tap, feedback = ports["TAP"], ports["FB"]
    for x, y in (tap, feedback):
        macro.stack_up(rx + x, ry + y, "met1", "met4", wide="y")
        macro.pad("met3", rx + x, ry + y)
    macro.horizontal("met4", ry + tap[1], rx + tap[0], rx + feedback[0], 0.33)
    macro.vertical("met4", rx + feedback[0], ry + feedback[1], ry + tap[1], 0.33)

    # Bring the driver's inputs and supplies up to their tracks
    for net, (x, y) in DRIVER_UP.items():
        if net in ("ENB",):
            macro.via("via2", dx + x, dy + y)
        elif net == "EN":
            pin = 1.45
            macro.stack_up(dx + pin, dy + y, "met1", "met3", wide="y")
            macro.horizontal("met3", dy + y, dx + x, dx + pin, 0.33)
        else:
            macro.stack_up(dx + x, dy + y, "met1", "met3", wide="y")
        macro.vertical("met3", dx + x, dy + y, TRACKS[net])
        macro.via("via3", dx + x, TRACKS[net], wide="y")

    # Run S1 and S2 side by side into the core's left edge tracks, S2 raised so that both are equally long
    s1_start = (dx + DRIVER_S1[0], dy + DRIVER_S1[1])
    s2_start = (dx + DRIVER_S2[0], dy + DRIVER_S2[1])
    s1_end = cx + CORE_S1_X
    s2_end = cx + CORE_S2_X
    rise = (s1_end - s1_start[0]) - (s2_end - s2_start[0])
    macro.via("via2", *s1_start)
    macro.horizontal("met3", s1_start[1], s1_start[0], s1_end, 0.33)
    macro.via("via2", s1_end, s1_start[1], wide="y")
    macro.stack_up(*s2_start, "met1", "met3")
    macro.vertical("met3", s2_start[0], s2_start[1], s2_start[1] + rise, 0.33)
    macro.horizontal("met3", s2_start[1] + rise, s2_start[0], s2_end, 0.33)
    macro.via("via2", s2_end, s2_start[1] + rise, wide="y")

    # Run VSS along the channel, tapped below, with straps to every block's ring
    macro.box("met1", 0.0, VSS_RAIL[0], cx + lattice_core.TAP_Y + 0.5, VSS_RAIL[1])
    macro.tap(6.0, VSS_RAIL[0], 160.0, VSS_RAIL[1])
    macro.box("met1", 2.0, VSS_RAIL[1], 3.0, ry + 0.6)
    macro.box("met1", dx + 6.2, dy + gate_driver.TOP + gate_driver.MARGIN - 0.4, dx + 7.0, VSS_RAIL[0])

    # Label the controls and supplies on the left edge
    for net in ("VREF", "EN", "VDD", "STATE"):
        macro.pin("met4pin", net, 0.3, TRACKS[net], TRACK)
    macro.pin("met1pin", "VSS", 0.5, (VSS_RAIL[0] + VSS_RAIL[1]) / 2, 1.0)


def draw_macro(layout):
    top = layout.create_cell("bit180_macro")
    macro = MacroDrawing(layout, top)
    place(layout, top, "lattice_core", CORE)
    supply = place(layout, top, "regulator", REGULATOR)
    place(layout, top, "gate_driver", DRIVER)
    draw_leads(macro)
    draw_controls(macro, {name: label(layout, supply, name) for name in ("TAP", "FB", "EN")})
    return top


PINS = {
    "RFIN_P": ("INOUT", "ANALOG"), "RFIN_N": ("INOUT", "ANALOG"),
    "RFOUT_P": ("INOUT", "ANALOG"), "RFOUT_N": ("INOUT", "ANALOG"),
    "IND1": ("INOUT", "ANALOG"), "IND2": ("INOUT", "ANALOG"), "IND3": ("INOUT", "ANALOG"), "IND4": ("INOUT", "ANALOG"),
    "STATE": ("INPUT", "SIGNAL"), "EN": ("INPUT", "SIGNAL"), "VREF": ("INPUT", "ANALOG"),
    "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
}


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_macro(layout)
    print("bit180_macro: %.2f x %.2f um" % (EDGE, EDGE))
    layout.write(sys.argv[1])
    if len(sys.argv) > 2:
        write_lef(layout, top, sys.argv[2], PINS, "layout/bit180_macro.py")
        print("bit180_macro: wrote %s" % Path(sys.argv[2]).name)


if __name__ == "__main__":
    main()
