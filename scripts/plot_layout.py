#!/usr/bin/env python3
"""Draws the layout picture of the datasheet, doc/img/tramp_core_layout.png, from the GDS that make layout writes."""
import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# metal and device layers shown; implants, markers and cuts only clutter a small picture
SHOWN = {
    (64, 20),  # nwell
    (65, 20),  # diffusion
    (65, 44),  # tap
    (66, 20),  # poly
    (67, 20),  # local interconnect
    (68, 20),  # metal1
    (69, 20),  # metal2
    (70, 20),  # metal3
    (71, 20),  # metal4
    (89, 44),  # MIM capacitor
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/tramp_core.gds")
    parser.add_argument("--out", default="doc/img/tramp_core_layout.png")
    parser.add_argument("--width", type=int, default=560)
    args = parser.parse_args()

    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        sys.exit(f"error: no layout at {gds}; run make layout first")

    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"error: {gds} holds {len(tops)} top cells, expected tramp_core alone")
    box = tops[0].dbbox()
    height = int(round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), args.width, height)
    size = out.stat().st_size
    print(f"wrote {out}, {args.width} x {height} px, {size // 1024} kB")
    if size > 200 * 1024:
        sys.exit(f"error: {out} is {size // 1024} kB, over the 200 kB that the datasheet allows")


if __name__ == "__main__":
    main()
