# ====================================================================
# plot_layout.py
# Picture of the converter's layout for the datasheet
# ====================================================================

"""Draws build/tvc/tvc.gds, written by blocks/tvc/layout.tcl, with the
kit's KLayout layer colours, into doc/img/tvc_layout.png.

    $PYTHON_EXE blocks/tvc/plot_layout.py [--gds G] [--out PNG]

It needs the klayout module ($PYTHON_EXE has it) and PDK_ROOT.
"""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PIXELS = 1200


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "tvc", "tvc.gds"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "img", "tvc_layout.png"))
    args = parser.parse_args(argv)

    try:
        import klayout.lay as lay
    except ImportError:
        print("plot_layout: no klayout module in this Python; run it with $PYTHON_EXE",
              file=sys.stderr)
        return 2
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                          "libs.tech", "klayout", "tech", "sky130A.lyp")
    for path, what in ((args.gds, "layout (run make tvc)"), (layers, "kit's layer colours")):
        if not os.path.isfile(path):
            print(f"plot_layout: no {what} at {path}", file=sys.stderr)
            return 2

    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.out, PIXELS, PIXELS)
    print(f"plot_layout: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
