# SPDX-License-Identifier: Apache-2.0
"""The routed logic as a PNG: klayout renders the stock flow's final GDS with the kit's layer properties.

Usage: $PYTHON_EXE flow/layout_png.py GDS OUT.png [--size PIXELS] [--layers L/D,...]
$PYTHON_EXE is a Python with the klayout module. The layer properties are the asap7 platform's
($FLOW_HOME/platforms/asap7/KLayout/asap7.lyp); only the layers named by --layers are shown (default: the
drawing layers of M3 to M7, the routing above the cells, whose M1 and M2 at this size would cover the
picture). Prints the top cell's name and its bounding box in um.
"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("out")
    ap.add_argument("--size", type=int, default=900)
    ap.add_argument("--layers", default="30/0,40/0,50/0,60/0,70/0")
    args = ap.parse_args(argv)
    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no GDS at {args.gds}")
    lyp = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "asap7", "KLayout", "asap7.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"layout_png: no layer properties at {lyp} (is $FLOW_HOME set?)")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(lyp)
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    shown = set(args.layers.split(","))
    seen = set()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = f"{props.source_layer}/{props.source_datatype}"
        props.visible = key in shown
        seen.add(key) if props.visible else None
        view.set_layer_properties(it, props)
        it.next()
    if seen != shown:
        sys.exit(f"layout_png: layers {sorted(shown - seen)} are not in the layer properties")
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    box = top.dbbox()
    w, h = box.width(), box.height()
    px_w = args.size
    px_h = max(1, int(round(args.size * h / w))) if w > 0 else args.size
    view.save_image(args.out, px_w, px_h)
    print(f"top = {top.name}; bbox_um = {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}; "
          f"dbu = {layout.dbu}")


if __name__ == "__main__":
    main()
