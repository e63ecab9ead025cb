# bit180 regulator layout

import sys
from pathlib import Path

import klayout.db as db

from drawing import SD, TOP_INSET, Drawing, resistor_span, write_lef

# Capacitor unit (cap_mim_m3_1, 1.2 pF) and the units of each capacitor
UNIT = 24.3
CC_UNITS = 10
CF_UNITS = 9
CO_UNITS = 29

# Resistor units, the divider's seven and the 300 kohm bias resistor in four
L_DIVIDER = 39.2
L_BIAS = 75.0

# MIM array above the circuit: CC over the amplifier, CF over the pass device, CO above both
COLUMNS = 8
ROWS = 6
CF_COLUMNS = range(5, 8)
CC_COLUMNS = range(0, 5)
GAP = 2.0
PITCH = UNIT + GAP
X_ARRAY = 2.0
Y_ARRAY = 24.5

# Rows of the circuit, bottom to top: tap ring, resistors beside the NMOS row,
# NMOS gate contacts, routing tracks, PMOS gate contacts, PMOS row, VDD rail
RING = 0.5
Y_RES = 2.0
Y_NMOS = 2.0
NMOS_TOP = 4.0
Y_PMOS = 12.0
Y_RAIL = 20.6
RAIL = 0.5
CONTACT_STEP = 0.6
Y_STACK = (21.8, 22.8)
RIGHT = X_ARRAY + COLUMNS * PITCH
TOP = Y_ARRAY + ROWS * PITCH + 0.2

# Routing tracks on met2, one net or two nets apart along x on each
TRACKS = {"NB": 0, "X": 0, "NT": 1, "Y": 2, "ENB": 3, "VC": 4, "VREF": 5, "ND": 6, "VP": 7, "NG": 7, "VREG": 8}
SUPPLIES = ("VSS", "VDD")
ISLAND_GAP = 0.8
BEYOND = 0.47

# Device groups of each row, left to right, with the strip and gate nets of each island
# NMOS: sleep switch on NB, tail and bias diode, input pair, sleep switches on VC and X, cascodes
# PMOS: sleep switches on NR and VC, keep-alive sources, mirror, pass device, sleep switch on NG
# The input pair, the mirror and the cascodes are ABBA with a dummy at each end. The
# cascodes have an island for each finger of MC1, so the middle island holds both of MC2.
NMOS_GROUPS = [
    ("n", 1.0, 0.15, [(["NB", "VSS"], ["ENB"])], False),
    ("n", 2.0, 2.0, [(["VSS", "NT"], ["NB"]), (["VSS", "NB"], ["NB"]), (["VSS", "NT"], ["NB"]), (["VSS", "VP"], ["NB"])], False),
    ("n", 0.5, 4.0, [(["Y", "Y", "NT", "X", "NT", "Y", "Y"], ["Y", "FB", "VREF", "VREF", "FB", "Y"])], False),
    ("n", 1.0, 0.15, [(["VC", "VSS", "X", "VSS"], ["ENB"] * 3)], False),
    ("n", 2.0, 0.5, [(["ND", "ND", "Y"], ["ND", "VC"]), (["X", "NG", "X"], ["VC", "VC"]), (["Y", "ND", "ND"], ["VC", "ND"])], True),
]
PMOS_GROUPS = [
    ("p", 2.0, 0.15, [(["NR", "VDD"], ["ENB"])], False),
    ("p", 2.0, 0.15, [(["VC", "VREF"], ["ENB"])], False),
    ("p", 8.0, 4.0, [(["VP", "VDD", "VP", "VDD"], ["VP"] * 3), (["ND", "VDD", "NG"], ["VP"] * 2)], True),
    ("p", 8.0, 2.0, [(["ND", "ND", "VDD", "NG", "VDD", "ND", "ND"], ["ND"] * 6)], True),
    ("p", 7.5, 1.5, [(["VDD", "VREG"] * 4 + ["VDD"], ["NG"] * 8)], True),
    ("p", 2.0, 0.15, [(["VDD", "NG"], ["EN"])], False),
]
GROUP_GAP = 1.0

# Shift the drawing so that the implants of the ring start at the origin
MARGIN = 0.125


def track(net):
    return 5.9 + 0.6 * TRACKS[net]


class RegulatorDrawing(Drawing):
    def __init__(self, layout, cell, trans):
        super().__init__(layout, cell, trans)
        self.taps = {}

    def tap_track(self, net, x):
        # Drop a via1 onto a track and remember the point for the track's extent
        self.via1(x, track(net))
        self.taps.setdefault(net, []).append(x)

    def tracks(self):
        for net, points in self.taps.items():
            y = track(net)
            self.box("met2", min(points) - 0.15, y - 0.15, max(points) + 0.15, y + 0.15)

    def vertical(self, x, y0, y1):
        self.box("met1", x - 0.115, y0, x + 0.115, y1)

    def group(self, x0, kind, width, length, islands, lvt=False):
        """Draw islands of vertical gates in a row, each given by its strip nets and gate nets, and
        wire them to the supplies and tracks. Gates shorter than a contact are joined in poly and
        contacted beyond their island. Return where each net without a track leaves the group,
        and the group's right end."""
        nmos = kind == "n"
        y0 = Y_NMOS if nmos else Y_PMOS
        inner = y0 + width if nmos else y0
        sign = 1 if nmos else -1
        edge = NMOS_TOP if nmos else Y_PMOS

        def row(index):
            return edge + sign * CONTACT_STEP * (index + 1)

        # Draw the islands
        strips, gates, spans = [], [], []
        x = x0
        for strip_nets, gate_nets in islands:
            xs, gs = self.mos(x, y0, width, length, len(gate_nets), kind, well=False)
            strips += list(zip(xs, strip_nets))
            for index, (gx, net) in enumerate(zip(gs, gate_nets)):
                alone = strip_nets[index] == net == strip_nets[index + 1]
                gates.append([gx, net, alone, xs[index] if index == 0 else xs[index + 1], len(spans)])
            spans.append((x, xs[-1] + SD / 2))
            x = xs[-1] + SD / 2 + ISLAND_GAP
        left, right = spans[0][0], spans[-1][1]
        implant = "nsdm" if nmos else "psdm"
        self.box(implant, left - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
        if lvt:
            self.box("lvtn", left - 0.18, y0 - 0.18, right + 0.18, y0 + width + 0.18)

        # A dummy has its gate and both ends on one net that no other gate of the group carries
        live = {net for _, net, alone, _, _ in gates if not alone}
        for gate in gates:
            gate[2] = gate[2] and gate[1] not in live

        # Collect the gate contacts of each net, a dummy on its own beside its outer strip
        contacts = {}
        narrow = length < 0.33
        for gx, net, dummy, outer, island in gates:
            if narrow:
                gx = spans[island][1] + BEYOND
            key = (net, gx) if dummy else net
            points = contacts.setdefault(key, {"x": [], "tie": []})
            if gx not in points["x"]:
                points["x"].append(gx)
            if dummy:
                points["tie"].append(outer)
        for sx, net in strips:
            if net in live:
                contacts[net]["tie"].append(sx)

        # Give each contact group a row, sharing a row where groups do not overlap
        rows = []
        for key, points in sorted(contacts.items(), key=lambda item: min(item[1]["x"] + item[1]["tie"])):
            low = min(points["x"] + points["tie"]) - 0.3
            high = max(points["x"] + points["tie"]) + 0.3
            index = next((n for n, used in enumerate(rows) if used < low), len(rows))
            rows[index:index + 1] = [high]
            points["row"] = index

        # Extend every gate to its row and contact it there
        for gx, net, dummy, outer, island in gates:
            y = row(contacts[(net, gx) if dummy else net]["row"])
            if narrow:
                self.box("poly", gx - length / 2, min(inner, y), gx + length / 2, max(inner, y))
                self.box("poly", gx - length / 2, y - 0.135, spans[island][1] + BEYOND, y + 0.135)
            else:
                self.box("poly", gx - length / 2, min(inner, y - sign * 0.135), gx + length / 2, max(inner, y - sign * 0.135))
        rows_low = min(row(0), row(len(rows) - 1))
        rows_high = max(row(0), row(len(rows) - 1))
        self.box("npc", left - 0.4, rows_low - 0.185, right + 0.9, rows_high + 0.185)

        leaving = {}
        for key, points in contacts.items():
            y = row(points["row"])
            xs = points["x"]
            for gx in xs:
                self.poly_contact(gx, y, npc=False)
            reach = xs + points["tie"]
            self.box("li", min(reach) - 0.085, y - 0.085, max(reach) + 0.085, y + 0.085)

            # Tie drains and dummies to their gates in li
            for sx in points["tie"]:
                self.box("li", sx - 0.085, min(inner - sign * 0.1, y), sx + 0.085, max(inner - sign * 0.1, y))
            if isinstance(key, tuple):
                continue

            # Take the gate net out on met1, between islands where the gates are short
            if length >= 1 or narrow:
                out = xs[0]
            else:
                out = next((a[1] + b[0]) / 2 for a, b in zip(spans, spans[1:]) if min(xs) < a[1] < max(xs))
                self.box("li", min(xs) - 0.085, y - 0.085, max(xs + [out]) + 0.085, y + 0.085)
            self.li_to_met1(out, y)
            leaving[key] = (out, y)
            if key in TRACKS:
                self.vertical(out, min(y, track(key)), max(y, track(key)))
                self.tap_track(key, out)

        # Take every strip to its supply or track
        for sx, net in strips:
            if net in live:
                continue
            if net in SUPPLIES:
                if nmos:
                    self.vertical(sx, RING, y0 + 0.1)
                else:
                    self.vertical(sx, y0 + width - 0.1, Y_RAIL)
            elif net in TRACKS:
                self.vertical(sx, min(inner - sign * 0.1, track(net)), max(inner - sign * 0.1, track(net)))
                self.tap_track(net, sx)
            else:
                leaving[net] = (sx, inner - sign * 0.1)
        return leaving, right + (BEYOND + 0.165 if narrow else 0)

    def plate_tab(self, x, y, width=1.6):
        # Extend a bottom plate of the array's first row down to y on met3
        self.box("met3", x - width / 2, y, x + width / 2, Y_ARRAY)

    def top_plate_drop(self, x, net):
        # Bring the top plates of a first-row unit down to a track through met4 and met3
        self.box("met4", x - 1.0, Y_STACK[0], x + 1.0, Y_ARRAY + TOP_INSET + 0.5)
        self.stack(x - 1.0, Y_STACK[0], x + 1.0, Y_STACK[1], "met3", "met4")
        self.box("met3", x - 0.4, track(net) - 0.2, x + 0.4, Y_STACK[1])
        self.stack(x - 0.2, track(net) - 0.2, x + 0.2, track(net) + 0.2, "met2", "met3")
        self.taps.setdefault(net, []).append(x)


def unit_origin(column, row):
    return X_ARRAY + column * PITCH, Y_ARRAY + row * PITCH


def assign_units():
    """CF fills its columns from the bottom row, CC the others, and CO everything above."""
    slots = {}
    for columns, name, count in ((CF_COLUMNS, "CF", CF_UNITS), (CC_COLUMNS, "CC", CC_UNITS)):
        for row in range(ROWS):
            for column in columns:
                if count and (column, row) not in slots:
                    slots[(column, row)] = name
                    count -= 1
    for column in range(COLUMNS):
        for row in range(ROWS):
            slots.setdefault((column, row), "CO")
    if list(slots.values()).count("CO") != CO_UNITS:
        raise ValueError("the array holds %d CO units, not %d" % (list(slots.values()).count("CO"), CO_UNITS))
    return slots


def draw_array(cell):
    slots = assign_units()
    for (column, row), name in slots.items():
        x, y = unit_origin(column, row)
        cell.mim(x, y, UNIT, UNIT)

        # Join both plates to the right and upper neighbours of the same capacitor
        if slots.get((column + 1, row)) == name:
            cell.box("met3", x + UNIT, y - 0.2, x + PITCH, y + UNIT + 0.2)
            cell.box("met4", x + UNIT - TOP_INSET - 0.5, y + UNIT / 2 - 2, x + PITCH + TOP_INSET + 0.5, y + UNIT / 2 + 2)
        if slots.get((column, row + 1)) == name:
            cell.box("met3", x - 0.2, y + UNIT, x + UNIT + 0.2, y + PITCH)
            cell.box("met4", x + UNIT / 2 - 2, y + UNIT - TOP_INSET - 0.5, x + UNIT / 2 + 2, y + PITCH + TOP_INSET + 0.5)

        # Join CO's top plate to CC's bottom plate, both VREG, across the gap between them.
        # The met3 tab stays 1.4 um from CO's capm, which Magic holds as unrelated metal.
        if name == "CC" and slots.get((column, row + 1)) == "CO":
            top = y + UNIT
            cell.box("met3", x + 4, top, x + UNIT - 4, top + 0.6)
            cell.cuts("via3", x + 4.1, top + 0.3, x + UNIT - 4.1, top + 0.5, 0.2, 0.2)
            cell.box("met4", x + 4, top + 0.235, x + UNIT - 4, y + PITCH + TOP_INSET + 0.5)

    # Tie CO's bottom plate to the tap ring along the top
    for column in range(COLUMNS):
        x, y = unit_origin(column, ROWS - 1)
        cell.box("met3", x + 8, y + UNIT, x + UNIT - 8, TOP)
        cell.stack(x + 8, TOP - RING, x + UNIT - 8, TOP, "met1", "met3")


def draw_resistors(cell):
    """Divider rows with a dummy below and above, right-aligned under the bias resistor rows."""
    x_bias = 1.6
    x_divider = x_bias + resistor_span(L_BIAS) - resistor_span(L_DIVIDER)
    right = x_bias + resistor_span(L_BIAS)
    for index in range(9):
        cell.resistor(x_divider, Y_RES + index, L_DIVIDER)
    for index in range(9, 13):
        cell.resistor(x_bias, Y_RES + index, L_BIAS)

    def bar(x, low, high):
        # Join the heads of two neighbouring rows
        cell.box("met1", x + 0.03, Y_RES + low + 0.05, x + 2.13, Y_RES + high + 0.30)

    # Chain the divider from VREG at the top row down to VSS beside the lower dummy
    for low in range(0, 7):
        bar(right - 2.16 if low % 2 == 0 else x_divider, low, low + 1)

    # Chain the bias resistor, NR at its lowest row and NB at its highest, both on the right
    for low in range(9, 12):
        bar(x_bias if low % 2 == 1 else right - 2.16, low, low + 1)

    # Tie both dummies to VSS, the lower one down to the ring, the upper one to the left side
    for x in (x_divider, right - 2.16):
        cell.box("met1", x + 0.03, RING, x + 2.13, Y_RES + 0.3)
    upper = Y_RES + 8
    cell.box("met1", 0, upper + 0.05, x_divider + 2.13, upper + 0.30)
    cell.via1(x_divider + 1.7, upper + 0.175)
    cell.via1(right - 1.0, upper + 0.175)
    cell.box("met2", x_divider + 1.55, upper + 0.025, right - 0.85, upper + 0.325)

    # Take VREG from the top divider row up to CC's bottom plate
    vreg = Y_RES + 7 + 0.175
    cell.via1(x_divider + 0.5, vreg)
    cell.box("met2", x_divider + 0.35, vreg - 0.15, x_divider + 0.65, Y_STACK[1])
    cell.stack(x_divider + 0.25, Y_STACK[1] - 0.4, x_divider + 0.75, Y_STACK[1], "met2", "met3")
    cell.plate_tab(x_divider + 0.5, Y_STACK[1] - 0.4, 0.5)

    # Take NB down to its track and NR across to the PMOS row
    nb = Y_RES + 12 + 0.175
    cell.box("met1", right - 0.5, nb - 0.125, right + 1.65, nb + 0.125)
    cell.vertical(right + 1.5, track("NB"), nb + 0.125)
    cell.tap_track("NB", right + 1.5)
    nr = Y_RES + 9 + 0.175
    cell.via1(right - 0.9, nr)
    return right, (right - 1.08, Y_RES + 6.7), nr


def draw_regulator(layout):
    top = layout.create_cell("regulator")
    cell = RegulatorDrawing(layout, top, db.DTrans(MARGIN, MARGIN))

    # Draw the p-tap ring on VSS, sides between top and bottom so that cuts never overlap
    cell.tap(0, 0, RIGHT, RING)
    cell.tap(0, TOP - RING, RIGHT, TOP)
    cell.tap(0, RING + 0.3, RING, TOP - RING - 0.3)
    cell.tap(RIGHT - RING, RING + 0.3, RIGHT, TOP - RING - 0.3)
    cell.box("met1", 0, 0, RING, TOP)
    cell.box("met1", RIGHT - RING, 0, RIGHT, TOP)
    cell.box("psdm", -0.125, -0.125, RING + 0.125, TOP + 0.125)
    cell.box("psdm", RIGHT - RING - 0.125, -0.125, RIGHT + 0.125, TOP + 0.125)

    draw_array(cell)
    res_right, tap_pin, nr = draw_resistors(cell)
    leaving = {}

    # Draw both rows of devices from the resistors rightwards
    start = res_right + 2.2
    for groups in (NMOS_GROUPS, PMOS_GROUPS):
        x = start
        for kind, width, length, islands, lvt in groups:
            found, right = cell.group(x, kind, width, length, islands, lvt)
            leaving.update(found)
            x = right + GROUP_GAP
    pmos_right = x - GROUP_GAP

    # Draw the well and rail of every PMOS, on VDD
    cell.box("nwell", start - 0.18, Y_PMOS - 0.18, pmos_right + 0.18, Y_RAIL + RAIL + 0.18)
    cell.ntap(start, Y_RAIL, pmos_right, Y_RAIL + RAIL)

    # Join NR from the bias resistor to its sleep switch
    nr_x, nr_y = leaving["NR"]
    cell.box("met2", res_right - 1.05, nr - 0.15, nr_x + 0.15, nr + 0.15)
    cell.via1(nr_x, nr)
    cell.vertical(nr_x, nr, nr_y)

    # Bring X, VREG, NG and VDD down from the array
    cc_column = unit_origin(4, 0)[0]
    cf_column = unit_origin(5, 0)[0]
    cell.top_plate_drop(cc_column + 12.8, "X")
    cell.plate_tab(cc_column + 22.8, track("VREG") - 0.2)
    cell.stack(cc_column + 22.6, track("VREG") - 0.2, cc_column + 23.0, track("VREG") + 0.2, "met2", "met3")
    cell.taps["VREG"].append(cc_column + 22.8)
    cell.top_plate_drop(cf_column + 6.5, "NG")
    cell.plate_tab(cf_column + 9.5, Y_RAIL, 1.0)
    cell.stack(cf_column + 9.0, Y_RAIL, cf_column + 10.0, Y_RAIL + RAIL, "met1", "met3")
    cell.box("met1", pmos_right - 1.0, Y_RAIL, cf_column + 10.0, Y_RAIL + RAIL)
    cell.tracks()

    # Label the ports
    cell.pin("met1pin", "VSS", RIGHT / 2, RING / 2, 0.3)
    cell.pin("met1pin", "VDD", start + 20.0, Y_RAIL + RAIL / 2, 0.3)
    cell.pin("met1pin", "TAP", tap_pin[0], tap_pin[1], 0.2)
    cell.pin("met1pin", "FB", leaving["FB"][0], leaving["FB"][1], 0.2)
    cell.pin("met1pin", "EN", leaving["EN"][0], leaving["EN"][1], 0.2)
    cell.pin("met2pin", "ENB", start + 10.0, track("ENB"), 0.2)
    cell.pin("met2pin", "VREF", start + 10.0, track("VREF"), 0.2)
    cell.pin("met2pin", "VREG", cc_column + 26.0, track("VREG"), 0.2)
    return top


PINS = {
    "VDD": ("INOUT", "POWER"), "VREF": ("INPUT", "SIGNAL"), "TAP": ("OUTPUT", "SIGNAL"), "FB": ("INPUT", "SIGNAL"),
    "VREG": ("OUTPUT", "POWER"), "EN": ("INPUT", "SIGNAL"), "ENB": ("INPUT", "SIGNAL"), "VSS": ("INOUT", "GROUND"),
}


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_regulator(layout)
    print("regulator: %.2f x %.2f um" % (RIGHT + 2 * MARGIN, TOP + 2 * MARGIN))
    layout.write(sys.argv[1])
    if len(sys.argv) > 2:
        write_lef(layout, top, sys.argv[2], PINS, "layout/regulator.py")
        print("regulator: wrote %s" % Path(sys.argv[2]).name)


if __name__ == "__main__":
    main()
