# bit180 lattice core layout

import sys

import klayout.db as db

from drawing import GRID, TOP_INSET, Drawing, resistor_span

# Sizes, as in circuits/lattice_core.spice
WSW = 70.0
NFSW = 14
LSW = 0.15
WMIM = 29.0
LMIM = 29.0
LRG = 31.3
LRB = 79.8

# Switch fingers, 0.29 um diffusion strips between gates
FINGER = WSW / NFSW
STRIP = 0.29
PITCH = STRIP + LSW
STACK = (NFSW + 1) * STRIP + NFSW * LSW

# Drains and sources are collected by met1 lines across the fingers, three of
# each. Metal laid along every strip put 12 fF between drain and source, and
# the off M_C then shunts the inductor path.
COLLECTORS = [round(FINGER * (2 * line + 1) / 12 / GRID) * GRID for line in range(6)]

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

# Node B meets the top plate just inside its inset edge
B_REACH = X_MIM + TOP_INSET + 0.8
SIDE = X_MIM + Y_MIM + WMIM + LMIM + 3.8

# Port bias resistors of RFIN_P and RFOUT_P, the latter in the frame of arm 4
RB_IN = DRAIN_BUS[0] - 0.05
RB_OUT = 3.0


class CoreDrawing(Drawing):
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


def draw_arm(layout, name, mim_width, mim_length):
    cell = layout.create_cell(name)
    arm = CoreDrawing(layout, cell)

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
