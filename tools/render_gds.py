"""Render a GDS cell to a small PNG with KLayout's Python module and the kit's layer colours.

Usage: $PYTHON_EXE tools/render_gds.py LAYOUT.gds OUT.png [WIDTH_PX]
The kit's layer properties ($PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp) give the
colours; the top cell is shown whole, every level of hierarchy drawn. Fails (exit 1) on a
missing file or an empty layout.
"""
import os
import sys

import klayout.lay as lay


def main(argv: list[str]) -> int:
    if len(argv) < 3:
        print(__doc__)
        return 1
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 900
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (gds, lyp):
        if not os.path.isfile(path):
            print(f"render_gds: {path} is missing")
            return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    if box.width() <= 0 or box.height() <= 0:
        print(f"render_gds: {gds} draws nothing")
        return 1
    height = max(200, int(width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, width, height)
    print(f"render_gds: {png} ({width} x {height} px) from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
