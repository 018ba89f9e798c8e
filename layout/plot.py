#!/usr/bin/env python3
"""Picture of a GDS with the kit's layer colours, for the documentation."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    source, target = sys.argv[1:3]
    view = lay.LayoutView()
    view.load_layout(source, 0)
    view.max_hier()
    view.load_layer_props(str(PROPERTIES))
    view.zoom_fit()
    view.save_image(target, 1200, 500)


if __name__ == "__main__":
    main()
