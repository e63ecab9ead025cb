# bit180 gate driver layout

import sys
from pathlib import Path

import klayout.db as db

from drawing import SD, Drawing, write_lef

# Sizes, as in circuits/gate_driver.spice
LENGTH = 0.15
W_NMOS = 1.0
W_NOR_PMOS = 4.0
W_INV_PMOS = 2.0

# Rows, bottom to top: tap ring, NMOS, gate contacts, PMOS, well taps under the rails
RING = 0.5
Y_NMOS = 1.5
Y_LOWER = 2.85
Y_UPPER = 3.4
Y_JOG = (3.75, 3.95)
Y_PMOS = 4.1
Y_RAIL = 8.5
RAIL = 0.5
TOP = 9.9

# Columns: the EN inverter in its VDD well, then both NOR gates in the VREG well
X_INV = 1.2
X_NOR = (3.6, 5.3)
RIGHT = 7.4

# Gate contacts sit beside their gate, so that two can share the gap between rows.
# The contact's poly abuts the gate.
BESIDE = 0.24

# Shift the drawing so that the implants of the ring start at the origin
MARGIN = 0.125


def draw_column(cell, x0, pmos_width, gates):
    """PMOS above NMOS with their gates joined across the gap, and return the strip and gate centres."""
    strips, centres = cell.mos(x0, Y_PMOS, pmos_width, LENGTH, gates, "p", well=False)
    cell.mos(x0, Y_NMOS, W_NMOS, LENGTH, gates, "n")
    for x in centres:
        cell.box("poly", x - LENGTH / 2, Y_NMOS + W_NMOS, x + LENGTH / 2, Y_PMOS)
    return strips, centres


def draw_output(cell, pmos_strip, nmos_strip):
    # Join the PMOS drain to the NMOS drain below the PMOS middle strip
    cell.box("met1", nmos_strip - 0.115, Y_NMOS + W_NMOS - 0.04, nmos_strip + 0.115, Y_JOG[1])
    cell.box("met1", pmos_strip - 0.115, Y_JOG[0], nmos_strip + 0.115, Y_JOG[1])
    cell.box("met1", pmos_strip - 0.115, Y_JOG[0], pmos_strip + 0.115, Y_PMOS + 0.04)


def draw_driver(layout):
    top = layout.create_cell("gate_driver")
    cell = Drawing(layout, top, db.DTrans(MARGIN, MARGIN))

    # Draw the wells with their taps, VDD for the EN inverter and VREG for the NOR gates
    inv_right = X_INV + 2 * SD + LENGTH
    nor_right = X_NOR[1] + 3 * SD + 2 * LENGTH
    cell.box("nwell", X_INV - 0.18, Y_PMOS - 0.18, inv_right + 0.18, Y_RAIL + RAIL + 0.18)
    cell.box("nwell", X_NOR[0] - 0.18, Y_PMOS - 0.18, nor_right + 0.18, Y_RAIL + RAIL + 0.18)
    cell.ntap(X_INV, Y_RAIL, inv_right, Y_RAIL + RAIL)
    cell.ntap(X_NOR[0], Y_RAIL, nor_right, Y_RAIL + RAIL)

    # Draw the p-tap ring on VSS, sides between top and bottom so that cuts never overlap
    cell.tap(0, 0, RIGHT, RING)
    cell.tap(0, TOP - RING, RIGHT, TOP)
    cell.tap(0, RING + 0.3, RING, TOP - RING - 0.3)
    cell.tap(RIGHT - RING, RING + 0.3, RIGHT, TOP - RING - 0.3)
    cell.box("met1", 0, 0, RING, TOP)
    cell.box("met1", RIGHT - RING, 0, RIGHT, TOP)

    # Merge the implants of neighbouring rows and of the ring sides
    cell.box("nsdm", X_NOR[0] - 0.125, Y_NMOS - 0.125, nor_right + 0.125, Y_NMOS + W_NMOS + 0.125)
    cell.box("psdm", X_NOR[0] - 0.125, Y_PMOS - 0.125, RIGHT - RING, Y_PMOS + W_NOR_PMOS + 0.125)
    cell.box("psdm", -0.125, -0.125, RING + 0.125, TOP + 0.125)
    cell.box("psdm", RIGHT - RING - 0.125, -0.125, RIGHT + 0.125, TOP + 0.125)

    # Share one npc over the gap between the rows
    cell.box("npc", X_INV - 0.4, Y_LOWER - 0.185, nor_right + 0.4, Y_UPPER + 0.185)

    # EN inverter: VDD | EN | ENB above VSS | EN | ENB
    strips, (gate,) = draw_column(cell, X_INV, W_INV_PMOS, 1)
    cell.box("met1", strips[0] - 0.115, Y_PMOS + W_INV_PMOS - 0.04, strips[0] + 0.115, Y_RAIL)
    cell.box("met1", strips[0] - 0.115, RING, strips[0] + 0.115, Y_NMOS + 0.04)
    cell.box("met1", strips[1] - 0.115, Y_NMOS + W_NMOS - 0.04, strips[1] + 0.115, Y_PMOS + 0.04)
    cell.poly_contact(gate - BESIDE, Y_LOWER, npc=False)
    cell.li_to_met1(gate - BESIDE, Y_LOWER)
    cell.via1(strips[1], Y_UPPER)
    enb = strips[1]
    en = gate - BESIDE

    # NOR gates: OUT | IN | mid | ENB | VREG above VSS | IN | OUT | ENB | VSS
    outputs, inputs, enb_pads = [], [], []
    for x0 in X_NOR:
        strips, (left, right) = draw_column(cell, x0, W_NOR_PMOS, 2)
        cell.box("met1", strips[2] - 0.115, Y_PMOS + W_NOR_PMOS - 0.04, strips[2] + 0.115, Y_RAIL)
        for strip in (strips[0], strips[2]):
            cell.box("met1", strip - 0.115, RING, strip + 0.115, Y_NMOS + 0.04)
        draw_output(cell, strips[0], strips[1])
        cell.poly_contact(left - BESIDE, Y_LOWER, npc=False)
        cell.li_to_met1(left - BESIDE, Y_LOWER)
        cell.poly_contact(right + BESIDE, Y_UPPER, npc=False)
        cell.li_to_met1(right + BESIDE, Y_UPPER)
        cell.via1(right + BESIDE, Y_UPPER)
        outputs.append(strips[1])
        inputs.append(left - BESIDE)
        enb_pads.append(right + BESIDE)

    # Run ENB along the gap on met2
    cell.box("met2", enb - 0.15, Y_UPPER - 0.15, enb_pads[-1] + 0.15, Y_UPPER + 0.15)

    # Feed S1 to the second NOR gate on met2
    cell.via1(outputs[0], Y_LOWER)
    cell.via1(inputs[1], Y_LOWER)
    cell.box("met2", outputs[0] - 0.15, Y_LOWER - 0.15, inputs[1] + 0.15, Y_LOWER + 0.15)

    # Label the ports
    cell.pin("met1pin", "EN", en, Y_LOWER, 0.2)
    cell.pin("met1pin", "STATE", inputs[0], Y_LOWER, 0.2)
    cell.pin("met2pin", "ENB", (enb + inputs[0]) / 2, Y_UPPER, 0.2)
    cell.pin("met1pin", "S1", outputs[0], Y_JOG[0], 0.2)
    cell.pin("met1pin", "S2", outputs[1], Y_JOG[0], 0.2)
    cell.pin("met1pin", "VDD", (X_INV + inv_right) / 2, Y_RAIL + RAIL / 2, 0.3)
    cell.pin("met1pin", "VREG", (X_NOR[0] + nor_right) / 2, Y_RAIL + RAIL / 2, 0.3)
    cell.pin("met1pin", "VSS", RIGHT / 2, RING / 2, 0.3)
    return top


PINS = {
    "STATE": ("INPUT", "SIGNAL"), "EN": ("INPUT", "SIGNAL"), "ENB": ("OUTPUT", "SIGNAL"),
    "S1": ("OUTPUT", "SIGNAL"), "S2": ("OUTPUT", "SIGNAL"),
    "VREG": ("INOUT", "POWER"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
}


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_driver(layout)
    print("gate_driver: %.2f x %.2f um" % (RIGHT + 2 * MARGIN, TOP + 2 * MARGIN))
    layout.write(sys.argv[1])
    if len(sys.argv) > 2:
        write_lef(layout, top, sys.argv[2], PINS, "layout/gate_driver.py")
        print("gate_driver: wrote %s" % Path(sys.argv[2]).name)


if __name__ == "__main__":
    main()
