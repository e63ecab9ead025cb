# bit180 lattice core layout

import sys

import klayout.db as db

# Sizes, as in circuits/lattice_core.spice
WSW = 70.0
NFSW = 14
LSW = 0.15
WMIM = 29.0
LMIM = 29.0
LRG = 31.3
LRB = 79.8
WRES = 0.35

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20),
    "met1pin": (68, 16), "met2pin": (69, 16), "met4pin": (71, 16), "met5pin": (72, 16),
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

# Switch fingers, 0.29 um diffusion strips between gates
FINGER = WSW / NFSW
STRIP = 0.29
PITCH = STRIP + LSW
STACK = (NFSW + 1) * STRIP + NFSW * LSW

# Drains and sources are collected by met1 lines across the fingers, three of
# each. Metal laid along every strip put 12 fF between drain and source, and
# the off M_C then shunts the inductor path.
COLLECTORS = [round(FINGER * (2 * line + 1) / 12 / GRID) * GRID for line in range(6)]

# Resistor heads, as the kit's res_high_po generator draws them
HEAD = 2.16
HEAD_OVERLAP = 0.08

# Band along the outer edge, from the tap ring inwards
TAP_Y = 0.3
S1_Y = 1.2
S2_Y = 2.1
TRACK = 0.5
ROW_RB = 3.4
ROW_PORT = 5.55
ROW_RGC = 7.7
ROW_RGL = 9.85
BAND = 11.0

# Frame of arm 1, along the bottom edge from RFIN_P to RFOUT_P
Y_LOW = BAND + 2.0
Y_HIGH = Y_LOW + STACK + 1.3
Y_DRAIN = Y_LOW + STACK + 0.65
X_DIFF = BAND + 19.5
DRAIN_BUS = (X_DIFF - 2.9, X_DIFF - 1.3)
IND_EXIT = (X_DIFF + FINGER / 2 - 0.4, X_DIFF + FINGER / 2 + 0.4)
PAD_LOW = (X_DIFF - 0.28, Y_LOW - 0.7)
PAD_HIGH = (X_DIFF - 0.85, Y_LOW - 1.4)
RG_LOW = X_DIFF - 0.4
RG_HIGH = X_DIFF - 1.1
RB_B = X_DIFF - 3.6
TAP_X = X_DIFF - 5.3
Y_MIM = BAND + 1.2
X_MIM = Y_MIM + LMIM + 1.6

# The met4 top plate stays 2 um inside the capm edge, so that the bottom plate
# shields its fringe. This takes about 0.8 fF off node B.
TOP_INSET = 2.0
B_REACH = X_MIM + TOP_INSET + 0.8
SIDE = X_MIM + Y_MIM + WMIM + LMIM + 3.8

# Port bias resistors of RFIN_P and RFOUT_P, the latter in the frame of arm 4
RB_IN = DRAIN_BUS[0] - 0.05
RB_OUT = 3.0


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
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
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

    def switch(self, x0, y0, bar, drain_span, source_span):
        # Draw an nfet with horizontal fingers
        self.box("diff", x0, y0, x0 + FINGER, y0 + STACK)
        for finger in range(NFSW):
            bottom = y0 + STRIP + finger * PITCH
            self.box("poly", bar[0], bottom, x0 + FINGER + 0.13, bottom + LSW)
        self.box("poly", *bar)
        for strip in range(NFSW + 1):
            centre = y0 + strip * PITCH + STRIP / 2
            self.cuts("licon", x0 + 0.1, centre - 0.085, x0 + FINGER - 0.1, centre + 0.085, 0.17, 0.17)
            self.box("li", x0 + 0.02, centre - 0.085, x0 + FINGER - 0.02, centre + 0.085)

        # Contact every other strip from each collector
        for line, x in enumerate(COLLECTORS):
            drain = line % 2 == 0
            span = drain_span if drain else source_span
            self.box("met1", x0 + x - 0.13, span[0], x0 + x + 0.13, span[1])
            for strip in range(1 if drain else 0, NFSW + 1, 2):
                centre = y0 + strip * PITCH + STRIP / 2
                self.box("mcon", x0 + x - 0.085, centre - 0.085, x0 + x + 0.085, centre + 0.085)

    def gate_pad(self, x, y):
        # Contact the gate poly to li
        self.box("poly", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)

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

    def mim(self, x0, y0, width, length):
        # Draw a cap_mim_m3_1 with its met3 bottom plate and met4 top plate
        self.box("capm", x0, y0, x0 + width, y0 + length)
        self.box("met3", x0 - 0.2, y0 - 0.2, x0 + width + 0.2, y0 + length + 0.2)
        inset = TOP_INSET + 0.1
        self.cuts("via3", x0 + inset, y0 + inset, x0 + width - inset, y0 + length - inset, 0.2, 0.2)
        self.box("met4", x0 + TOP_INSET, y0 + TOP_INSET, x0 + width - TOP_INSET, y0 + length - TOP_INSET)


def draw_arm(layout, name, mim_width, mim_length):
    cell = layout.create_cell(name)
    arm = Drawing(layout, cell)

    # Place M_L by the band and M_C above it
    bar_low = (X_DIFF - 0.43, PAD_LOW[1], X_DIFF - 0.13, Y_LOW + STACK - STRIP)
    bar_high = (X_DIFF - 1.0, PAD_HIGH[1], X_DIFF - 0.7, Y_HIGH + STACK - STRIP)
    arm.switch(X_DIFF, Y_LOW, bar_low, (Y_LOW + PITCH, Y_DRAIN), (Y_LOW - 0.6, Y_LOW + STACK))
    arm.switch(X_DIFF, Y_HIGH, bar_high, (Y_DRAIN, Y_HIGH + STACK - PITCH), (Y_HIGH, Y_HIGH + STACK + 0.75))
    arm.box("nsdm", X_DIFF - 0.125, Y_LOW - 0.125, X_DIFF + FINGER + 0.125, Y_HIGH + STACK + 0.125)
    arm.gate_pad(*PAD_LOW)
    arm.gate_pad(*PAD_HIGH)
    arm.box("npc", PAD_HIGH[0] - 0.3, PAD_HIGH[1] - 0.3, PAD_LOW[0] + 0.3, PAD_LOW[1] + 0.3)
    first = X_DIFF + COLLECTORS[0] - 0.13
    last = X_DIFF + COLLECTORS[-1] + 0.13

    # Take the shared drain bar up to the RFIN corner square on the diagonal
    arm.box("met1", DRAIN_BUS[0], Y_DRAIN - 0.5, last, Y_DRAIN + 0.5)
    arm.stack(DRAIN_BUS[0], Y_DRAIN - 0.8, DRAIN_BUS[1], Y_DRAIN + 0.8, "met1", "met5")
    arm.box("met5", DRAIN_BUS[0], Y_DRAIN - 0.8, DRAIN_BUS[1], DRAIN_BUS[1])

    # Drop the port bias tap, in every arm so that the RFIN corner stays symmetric
    arm.box("met1", DRAIN_BUS[0], ROW_PORT + 0.05, DRAIN_BUS[0] + 0.3, Y_DRAIN)

    # Run the M_L sources out to the edge as the IND pin
    arm.box("met1", first, Y_LOW - 0.6, last, Y_LOW - 0.15)
    arm.stack(IND_EXIT[0], Y_LOW - 0.6, IND_EXIT[1], Y_LOW - 0.15, "met1", "met4")
    arm.box("met4", IND_EXIT[0], 0, IND_EXIT[1], Y_LOW - 0.15)

    # Join the M_C sources to the MIM top plate
    top_bar = Y_HIGH + STACK + 0.15
    arm.box("met1", first, top_bar, last, top_bar + 0.6)
    arm.stack(last - 0.8, top_bar, last, top_bar + 0.6, "met1", "met4")
    arm.box("met4", last - 0.8, top_bar, B_REACH, top_bar + 0.6)

    # Tie the switch bodies to the tap ring
    arm.tap(TAP_X, Y_LOW, TAP_X + 0.5, Y_HIGH + 3.0)
    arm.box("met1", TAP_X + 0.1, TAP_Y, TAP_X + 0.4, Y_LOW + 0.5)

    # Draw the MIM and take its bottom plate to the RFOUT corner square on the anti-diagonal
    arm.mim(X_MIM, Y_MIM, mim_width, mim_length)
    mim_right = X_MIM + mim_width
    mim_top = Y_MIM + mim_length
    arm.box("met3", mim_right, mim_top - 2.2, mim_right + 2.4, mim_top + 0.2)
    arm.stack(mim_right + 0.4, mim_top - 2.0, mim_right + 2.4, mim_top, "met3", "met5")
    arm.box("met5", mim_right + 0.4, mim_top - 2.0, mim_right + 5.8, mim_top + 3.4)

    # Hang the gate resistors below the pads
    end_low = arm.resistor(RG_LOW, ROW_RGL, LRG, near_metal=False)
    end_high = arm.resistor(RG_HIGH, ROW_RGC, LRG, near_metal=False)
    arm.box("li", PAD_LOW[0] - 0.085, ROW_RGL, PAD_LOW[0] + 0.085, PAD_LOW[1])
    arm.box("li", PAD_HIGH[0] - 0.085, ROW_RGC, PAD_HIGH[0] + 0.085, PAD_HIGH[1])

    # Bring the control ends down to the rings
    arm.box("met1", end_low - 0.45, S2_Y + TRACK + 0.3, end_low - 0.15, ROW_RGL + 0.3)
    arm.box("met1", end_high - 1.7, S2_Y + TRACK + 0.3, end_high - 1.4, ROW_RGC + 0.3)

    # Bias node B from the top plate
    rb_end = arm.resistor(RB_B, ROW_RB, LRB)
    arm.box("met1", RB_B + 0.03, ROW_RB + 0.05, RB_B + 0.6, ROW_RB + 1.7)
    arm.via1(RB_B + 0.3, ROW_RB + 1.4)
    arm.box("met2", RB_B + 0.15, ROW_RB + 1.1, B_REACH, ROW_RB + 1.7)
    arm.stack(B_REACH - 0.8, ROW_RB + 1.1, B_REACH, ROW_RB + 1.7, "met2", "met4")
    arm.box("met4", B_REACH - 0.8, ROW_RB + 1.1, B_REACH, Y_MIM + TOP_INSET + 0.8)
    arm.box("met1", rb_end - 0.45, TAP_Y, rb_end - 0.15, ROW_RB + 0.3)
    return cell


def draw_bias(layout, name):
    # Drawn for arms 1 and 4, and turned by 180 degrees for arms 2 and 3
    cell = layout.create_cell(name)
    series = Drawing(layout, cell)
    cross = Drawing(layout, cell, db.DTrans(db.DTrans.R180, db.DVector(SIDE, SIDE)) * db.DTrans(db.DTrans.M45))
    end_low = RG_LOW + resistor_span(LRG)
    end_high = RG_HIGH + resistor_span(LRG)

    # Tie M_L to S1 in series arms and to S2 in cross arms, M_C the other way
    for arm, ring_low, ring_high in ((series, S1_Y, S2_Y), (cross, S2_Y, S1_Y)):
        for x, ring in ((end_low - 0.3, ring_low), (end_high - 1.55, ring_high)):
            arm.box("met1", x - 0.15, ring + 0.05, x + 0.15, S2_Y + TRACK + 0.4)
            arm.via1(x, ring + TRACK / 2)

    # Bias RFIN_P from the tap of arm 1
    rb_end = series.resistor(RB_IN, ROW_PORT, LRB)
    series.box("met1", rb_end - 0.45, TAP_Y, rb_end - 0.15, ROW_PORT + 0.3)

    # Bias RFOUT_P from the bottom plate of arm 4
    rb_end = cross.resistor(RB_OUT, ROW_PORT, LRB)
    plate = X_MIM + WMIM + 0.2
    cross.box("met3", plate - 1.0, Y_MIM - 1.4, plate, Y_MIM)
    cross.stack(plate - 1.0, Y_MIM - 1.4, plate, Y_MIM - 0.6, "met3", "met4")
    cross.box("met4", plate - 1.0, ROW_PORT + 1.4, plate - 0.4, Y_MIM - 0.6)
    cross.box("met4", plate - 1.0, ROW_PORT + 1.4, rb_end - 0.15, ROW_PORT + 1.9)
    cross.box("met4", rb_end - 0.75, ROW_PORT + 0.05, rb_end - 0.15, ROW_PORT + 1.9)
    cross.stack(rb_end - 0.75, ROW_PORT + 0.05, rb_end - 0.15, ROW_PORT + 0.65, "met1", "met4")
    cross.box("met1", RB_OUT + 0.45, TAP_Y, RB_OUT + 0.75, ROW_PORT + 0.3)
    return cell


def draw_core(layout):
    top = layout.create_cell("lattice_core")
    core = Drawing(layout, top)
    arm = draw_arm(layout, "lattice_arm", WMIM, LMIM)
    bias = draw_bias(layout, "lattice_bias")

    # Mirror arm 1 about the RFIN diagonal for arm 3, turn both for arms 2 and 4
    diagonal = db.DTrans(db.DTrans.M45)
    turn = db.DTrans(db.DTrans.R180, db.DVector(SIDE, SIDE))
    arms = [db.DTrans(), turn, diagonal, turn * diagonal]
    for trans in arms:
        top.insert(db.DCellInstArray(arm.cell_index(), trans))
    for trans in (db.DTrans(), turn):
        top.insert(db.DCellInstArray(bias.cell_index(), trans))

    # Draw the tap ring and the control rings, sides between top and bottom so that cuts never overlap
    for offset, layer in ((TAP_Y, "tap"), (S1_Y, "met2"), (S2_Y, "met2")):
        inner = SIDE - offset
        for x0, y0, x1, y1 in ((offset, offset, inner, offset + TRACK), (offset, inner - TRACK, inner, inner),
                               (offset, offset + TRACK, offset + TRACK, inner - TRACK),
                               (inner - TRACK, offset + TRACK, inner, inner - TRACK)):
            if layer == "tap":
                core.tap(x0, y0, x1, y1)
            else:
                core.box(layer, x0, y0, x1, y1)

    # Label the ports
    corner_in = (DRAIN_BUS[0] + DRAIN_BUS[1]) / 2
    corner_out = (X_MIM + WMIM + 3.1, Y_MIM + LMIM + 0.7)
    for name, trans in (("P", db.DTrans()), ("N", turn)):
        port = Drawing(layout, top, trans)
        port.pin("met5pin", "RFIN_" + name, corner_in, corner_in, 1.6)
        port.pin("met5pin", "RFOUT_" + name, corner_out[0], corner_out[1], 1.6)
    for number, trans in enumerate(arms, 1):
        Drawing(layout, top, trans).pin("met4pin", "IND%d" % number, (IND_EXIT[0] + IND_EXIT[1]) / 2, 0.5, 0.8)
    core.pin("met2pin", "S1", SIDE / 2, S1_Y + TRACK / 2, 0.5)
    core.pin("met2pin", "S2", SIDE / 2, S2_Y + TRACK / 2, 0.5)
    core.pin("met1pin", "VSS", SIDE / 2, TAP_Y + TRACK / 2, 0.5)
    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    draw_core(layout)
    print("lattice_core: %.2f x %.2f um" % (SIDE, SIDE))
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
