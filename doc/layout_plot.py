#!/usr/bin/env python3
# Layout plot of the lattice core

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "lattice_core.gds"
OUT = ROOT / "doc" / "lattice_core.png"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PROPERTIES = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
PIXELS = 900

# Drawn layers to show; implants, markers and cuts would only blur the picture
SHOWN = {
    (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
    (71, 20), (72, 20), (89, 44), (66, 13),
    (68, 16), (69, 16), (71, 16), (72, 16),
}


def main():
    if not GDS.is_file():
        print(f"layout_plot: {GDS} not found, run make layout first", file=sys.stderr)
        return 1

    # Load the layout with the kit's colours
    print(f"layout_plot: reading {GDS.relative_to(ROOT)}")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()

    # Hide what is not in SHOWN
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    # Write the whole core
    view.zoom_fit()
    view.save_image(str(OUT), PIXELS, PIXELS)
    print(f"layout_plot: wrote {OUT.relative_to(ROOT)} ({OUT.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
