#!/usr/bin/env python3
"""PNG of a drawn cell in the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--width", type=int, default=900)
    options = parser.parse_args()
    if not Path(options.gds).is_file():
        sys.exit(f"plot_layout: {options.gds}: no such file")
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not colours.is_file():
        sys.exit(f"plot_layout: no layer properties at {colours}")

    view = lay.LayoutView()
    view.load_layout(options.gds)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(options.width * box.height() / box.width())
    view.save_image(options.output, options.width, height)
    print(f"plot_layout: {options.output}, {options.width} x {height} px")


if __name__ == "__main__":
    main()
