#!/usr/bin/env python3
"""Render a GDS to a small PNG in the PDK's layer colours (run with the klayout module)."""
import argparse
import os
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    colours = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if colours.is_file():
        # Keep KLayout's default colours when the kit's file does not load.
        try:
            view.load_layer_props(str(colours))
        except RuntimeError as error:
            print(f"png.py: default colours, {colours} did not load: {error}")
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
