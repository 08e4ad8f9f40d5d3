#!/usr/bin/env python3
"""Picture of the routed control logic."""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Routing metals M2 to M7 (GDS layers of the asap7 platform, drawing datatype)
ROUTING_LAYERS = {20, 30, 40, 50, 60, 70}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/flow/results/asap7/wenmere_ctrl/base/6_final.gds"),
                        help="routed layout (default: the flow's run in build/flow)")
    parser.add_argument("--layers", default=None, help="KLayout layer properties (default: the asap7 platform's)")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/flow_layout.png"))
    parser.add_argument("--size", type=int, default=500, help="width and height in pixels")
    args = parser.parse_args()

    # Load KLayout, which only the flow's Python carries
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        print("layout_png: no klayout module here; run it with $PYTHON_EXE", file=sys.stderr)
        return 1
    gds = Path(args.gds)
    if not gds.is_file():
        print(f"layout_png: no layout {gds}", file=sys.stderr)
        return 1
    layers = args.layers or os.path.join(os.environ.get("FLOW_HOME", ""), "platforms/asap7/KLayout/asap7.lyp")
    if not Path(layers).is_file():
        print(f"layout_png: no layer properties {layers}", file=sys.stderr)
        return 1

    # Draw every level of the hierarchy, fitted to the die
    print(f"layout_png: drawing {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(layers)
    view.max_hier()

    # Show the routing alone, since the cells' own layers hide it
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        properties.visible = properties.source_layer in ROUTING_LAYERS and properties.source_datatype == 0
        view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image_with_options(args.out, args.size, args.size, 0, 0, 0, db.DBox(), False)
    print(f"layout_png: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
