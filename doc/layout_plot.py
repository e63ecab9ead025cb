#!/usr/bin/env python3
# Layout plots of the drawn core and of the macro

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
# The core alone, for its matching, and the macro that places it with the drivers and the regulator
BLOCKS = ["lattice_core", "bit180_macro"]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PROPERTIES = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
PIXELS = 900

# Drawn layers to show; implants, markers and cuts would only blur the picture
SHOWN = {
    (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
    (71, 20), (72, 20), (89, 44), (66, 13),
    (68, 16), (69, 16), (70, 16), (71, 16), (72, 16),
}


def plot(block):
    gds = ROOT / "build" / "gds" / f"{block}.gds"
    out = ROOT / "doc" / f"{block}.png"
    if not gds.is_file():
        print(f"layout_plot: {gds} not found, run make layout first", file=sys.stderr)
        return False

    # Load the layout with the kit's colours
    print(f"layout_plot: reading {gds.relative_to(ROOT)}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()

    # Hide what is not in SHOWN
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    # Write the whole block, scaled to its aspect
    view.zoom_fit()
    box = view.box()
    height = max(1, round(PIXELS * box.height() / box.width())) if box.width() > box.height() else PIXELS
    width = PIXELS if box.width() > box.height() else max(1, round(PIXELS * box.width() / box.height()))
    view.save_image(str(out), width, height)
    print(f"layout_plot: wrote {out.relative_to(ROOT)} ({out.stat().st_size // 1024} kB)")
    return True


def main():
    return 0 if all([plot(block) for block in BLOCKS]) else 1


if __name__ == "__main__":
    sys.exit(main())
