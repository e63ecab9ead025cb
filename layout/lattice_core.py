# bit180 lattice core layout

import sys

import klayout.db as db

from drawing import GRID, TOP_INSET, Drawing, resistor_span

# Sizes, as in circuits/lattice_core.spice
WSW = 91.0
NFSW = 14
LSW = 0.15
WMIM = 14.88
LMIM = 17.0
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

# Band along the outer edge, from the tap ring inwards. Every arm takes its
# M_L control from the outer track and its M_C control from the inner one, and
# the tracks change places at each corner, so that the outer track is S1 along
# the series arms and S2 along the cross arms.
TAP_Y = 0.3
OUTER_Y = 1.2
INNER_Y = 2.1
TRACK = 0.5
ROW_IN_VSS = 3.4
ROW_IN = 4.4
ROW_RB = 5.4
ROW_OUT_VSS = 6.4
ROW_OUT = 7.4
ROW_RGC = 8.4
ROW_RGL = 9.4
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
TAP_X = X_DIFF - 5.3
TAP_RIGHT = X_DIFF + FINGER + 0.6

# Room for the MIM in each arm, with the MIM in its corner nearest RFOUT. The
# bias resistors along the edges set the core's side, not the MIM. LMIM must stay
# at 17 um or more, so that the M_C line meets the top plate at least 1 um above
# its lower edge (met4.5a).
MIM_ROOM = 29.0
Y_ROOM = BAND + 1.2
X_ROOM = Y_ROOM + MIM_ROOM + 1.6
X_MIM = X_ROOM + MIM_ROOM - WMIM
Y_MIM = Y_ROOM + MIM_ROOM - LMIM

# Bias resistors: B on the left of the switch tap, the RFIN pair under the
# drain bus, the RFOUT pair further left so that their ends clear the others
RB_B = TAP_X - 2.7
RB_IN = DRAIN_BUS[0] - 1.0
RB_OUT = 13.0

# Node B meets the top plate just inside its inset edge
B_REACH = X_MIM + TOP_INSET + 0.8
SIDE = X_ROOM + Y_ROOM + 2 * MIM_ROOM + 3.8

# Corner of the control tracks, where they cross on met3
CORNER = INNER_Y + TRACK + 0.8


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

    def bar(self, x, low, high):
        # Join the heads of two neighbouring resistor rows
        self.box("met1", x + 0.03, low + 0.05, x + 2.13, high + 0.30)

    def drop(self, x, y, ring=TAP_Y):
        # Take a resistor end down to a ring on met1
        self.box("met1", x - 0.15, ring + 0.05, x + 0.15, y + 0.3)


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

    # Run the M_L sources out to the edge as the IND pin
    arm.box("met1", first, Y_LOW - 0.6, last, Y_LOW - 0.15)
    arm.stack(IND_EXIT[0], Y_LOW - 0.6, IND_EXIT[1], Y_LOW - 0.15, "met1", "met4")
    arm.box("met4", IND_EXIT[0], 0, IND_EXIT[1], Y_LOW - 0.15)

    # Join the M_C sources to the MIM top plate
    top_bar = Y_HIGH + STACK + 0.15
    arm.box("met1", first, top_bar, last, top_bar + 0.6)
    arm.stack(last - 0.8, top_bar, last, top_bar + 0.6, "met1", "met4")
    arm.box("met4", last - 0.8, top_bar, B_REACH, top_bar + 0.6)

    # Tap the switch bodies on both sides and tie both taps to the ring
    arm.tap(TAP_X, Y_LOW, TAP_X + 0.5, Y_HIGH + 3.0)
    arm.tap(TAP_RIGHT, Y_LOW, TAP_RIGHT + 0.5, Y_HIGH + STACK)
    for x in (TAP_X, TAP_RIGHT):
        arm.box("met1", x + 0.1, TAP_Y, x + 0.4, Y_LOW + 0.5)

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

    # Carry M_C's rpm out to M_L's end. The rows are 1 um apart, and a shorter
    # middle row leaves an rpm notch narrower than the rpm spacing.
    arm.box("rpm", RG_HIGH, ROW_RGC - 0.46, end_low + 0.2, ROW_RGC + 0.81)

    # Bring the control ends down to M_L's outer track and M_C's inner track
    for x, row, ring in ((end_low - 0.3, ROW_RGL, OUTER_Y), (end_high - 1.55, ROW_RGC, INNER_Y)):
        arm.drop(x, row, ring)
        arm.via1(x, ring + TRACK / 2)

    # Bias node B from the top plate
    rb_end = arm.resistor(RB_B, ROW_RB, LRB)
    arm.box("met1", RB_B + 0.03, ROW_RB + 0.05, RB_B + 0.6, ROW_RB + 1.7)
    arm.via1(RB_B + 0.3, ROW_RB + 1.4)
    arm.box("met2", RB_B + 0.15, ROW_RB + 1.1, B_REACH, ROW_RB + 1.7)
    arm.stack(B_REACH - 0.8, ROW_RB + 1.1, B_REACH, ROW_RB + 1.7, "met2", "met4")
    arm.box("met4", B_REACH - 0.8, ROW_RB + 1.1, B_REACH, Y_MIM + TOP_INSET + 0.8)
    arm.drop(rb_end - 0.3, ROW_RB)

    # Bias RFIN from the drain bus through two units, joined at the far end
    in_end = arm.resistor(RB_IN, ROW_IN_VSS, LRB)
    arm.resistor(RB_IN, ROW_IN, LRB)
    arm.bar(in_end - 2.16, ROW_IN_VSS, ROW_IN)
    arm.box("met1", DRAIN_BUS[0], ROW_IN + 0.05, DRAIN_BUS[0] + 0.3, Y_DRAIN)
    arm.drop(RB_IN + 1.8, ROW_IN_VSS)

    # Bias RFOUT from the bottom plate through two units, joined at the near end
    out_end = arm.resistor(RB_OUT, ROW_OUT_VSS, LRB)
    arm.resistor(RB_OUT, ROW_OUT, LRB)
    arm.bar(RB_OUT, ROW_OUT_VSS, ROW_OUT)
    arm.drop(out_end - 0.3, ROW_OUT_VSS)
    plate = X_MIM + mim_width + 0.2
    arm.box("met3", plate - 1.0, Y_MIM - 1.4, plate, Y_MIM)
    arm.stack(plate - 1.0, Y_MIM - 1.4, plate, Y_MIM - 0.6, "met3", "met4")
    arm.box("met4", plate - 1.0, ROW_OUT + 1.1, plate - 0.4, Y_MIM - 0.6)
    arm.box("met4", plate - 1.0, ROW_OUT + 1.1, out_end - 0.15, ROW_OUT + 1.6)
    arm.box("met4", out_end - 0.75, ROW_OUT + 0.05, out_end - 0.15, ROW_OUT + 1.6)
    arm.stack(out_end - 0.75, ROW_OUT + 0.05, out_end - 0.15, ROW_OUT + 0.65, "met1", "met4")
    return cell


def draw_corner(drawing, bridged):
    # Swap the tracks at the RFIN_P corner, one of them over the other on met3
    turn = INNER_Y + TRACK
    resume = CORNER - TRACK

    # Outer track of the bottom edge, up the left edge inside
    drawing.box("met2", INNER_Y, OUTER_Y, CORNER, OUTER_Y + TRACK)
    # Inner track of the bottom edge, up the left edge outside
    drawing.box("met2", OUTER_Y, INNER_Y, OUTER_Y + TRACK, CORNER)

    if bridged == "outer":
        drawing.stack(INNER_Y, OUTER_Y, INNER_Y + TRACK, OUTER_Y + TRACK, "met2", "met3")
        drawing.stack(INNER_Y, resume, INNER_Y + TRACK, CORNER, "met2", "met3")
        drawing.box("met3", INNER_Y, OUTER_Y, INNER_Y + TRACK, CORNER)
        drawing.box("met2", OUTER_Y, INNER_Y, CORNER, turn)
    else:
        drawing.box("met2", INNER_Y, OUTER_Y, INNER_Y + TRACK, CORNER)
        drawing.stack(OUTER_Y, INNER_Y, OUTER_Y + TRACK, turn, "met2", "met3")
        drawing.stack(resume, INNER_Y, CORNER, turn, "met2", "met3")
        drawing.box("met3", OUTER_Y, INNER_Y, CORNER, turn)


def draw_core(layout):
    top = layout.create_cell("lattice_core")
    core = Drawing(layout, top)
    arm = draw_arm(layout, "lattice_arm", WMIM, LMIM)

    # Mirror arm 1 about the RFIN diagonal for arm 3, turn both for arms 2 and 4
    diagonal = db.DTrans(db.DTrans.M45)
    turn = db.DTrans(db.DTrans.R180, db.DVector(SIDE, SIDE))
    arms = [db.DTrans(), turn, diagonal, turn * diagonal]
    for trans in arms:
        top.insert(db.DCellInstArray(arm.cell_index(), trans))

    # Draw the tap ring, sides between top and bottom so that cuts never overlap
    inner = SIDE - TAP_Y
    core.tap(TAP_Y, TAP_Y, inner, TAP_Y + TRACK)
    core.tap(TAP_Y, inner - TRACK, inner, inner)
    core.tap(TAP_Y, TAP_Y + TRACK, TAP_Y + TRACK, inner - TRACK)
    core.tap(inner - TRACK, TAP_Y + TRACK, inner, inner - TRACK)

    # Run both control tracks along every edge between the corners
    for offset in (OUTER_Y, INNER_Y):
        far = SIDE - offset - TRACK
        for x0, y0, x1, y1 in ((CORNER, offset, SIDE - CORNER, offset + TRACK),
                               (CORNER, far, SIDE - CORNER, far + TRACK),
                               (offset, CORNER, offset + TRACK, SIDE - CORNER),
                               (far, CORNER, far + TRACK, SIDE - CORNER)):
            core.box("met2", x0, y0, x1, y1)

    # Swap the tracks at every corner, bridging S2 at the RFIN corners and S1 at
    # the RFOUT corners, so that both lines carry two bridges
    mirror = db.DTrans(db.DTrans.M90, db.DVector(SIDE, 0))
    for trans, bridged in ((db.DTrans(), "inner"), (turn, "inner"), (mirror, "outer"), (turn * mirror, "outer")):
        draw_corner(Drawing(layout, top, trans), bridged)

    # Label the ports
    corner_in = (DRAIN_BUS[0] + DRAIN_BUS[1]) / 2
    corner_out = (X_MIM + WMIM + 3.1, Y_MIM + LMIM + 0.7)
    for name, trans in (("P", db.DTrans()), ("N", turn)):
        port = Drawing(layout, top, trans)
        port.pin("met5pin", "RFIN_" + name, corner_in, corner_in, 1.6)
        port.pin("met5pin", "RFOUT_" + name, corner_out[0], corner_out[1], 1.6)
    for number, trans in enumerate(arms, 1):
        Drawing(layout, top, trans).pin("met4pin", "IND%d" % number, (IND_EXIT[0] + IND_EXIT[1]) / 2, 0.5, 0.8)
    core.pin("met2pin", "S1", SIDE / 2, OUTER_Y + TRACK / 2, 0.5)
    core.pin("met2pin", "S2", SIDE / 2, INNER_Y + TRACK / 2, 0.5)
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
