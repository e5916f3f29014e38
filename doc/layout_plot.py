# ==============================================================================
# layout_plot.py : routed layout of a GDS as a PNG
# ==============================================================================
"""Renders a GDS with KLayout in batch mode and the kit's layer colours.

    $PYTHON_EXE doc/layout_plot.py GDS PNG

The PNG is generated. make layout-plot writes doc/img/align_layout.png from the GDS that
`python3 -m tb.flow` leaves in build/flow.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

PIXELS = 640


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[2].strip())
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"missing {gds}")
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layers.is_file():
        sys.exit(f"missing {layers}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(png), PIXELS, PIXELS)


if __name__ == "__main__":
    main()
