"""Drawn core pictures"""

import argparse
import json
import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit(f"layout_png: error: {sys.executable} has no klayout module (run it with $PYTHON_EXE)")

PIXELS_PER_UM = 4


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render each drawn core cell to a PNG with KLayout.")
    parser.add_argument("--gds-dir", default="build/layout", help="folder with CELL.gds (default: build/layout)")
    parser.add_argument("--layers", default="/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp",
                        help="KLayout layer properties of the PDK")
    parser.add_argument("--out", default="build/plots", help="folder for the pictures and layout.json")
    parser.add_argument("cells", nargs="*", default=["divtail_follower", "divtail_shaper"])
    args = parser.parse_args(argv)

    # Check the inputs first
    for path in [os.path.join(args.gds_dir, f"{cell}.gds") for cell in args.cells] + [args.layers]:
        if not os.path.isfile(path):
            print(f"layout_png: error: {path} is missing (run make layout)", file=sys.stderr)
            return 1
    os.makedirs(args.out, exist_ok=True)

    pictures = []
    for cell in args.cells:
        gds = os.path.join(args.gds_dir, f"{cell}.gds")
        layout = db.Layout()
        layout.read(gds)
        top = layout.cell(cell)
        if top is None:
            print(f"layout_png: error: {gds} has no cell {cell}", file=sys.stderr)
            return 1
        box = top.dbbox()
        width = max(1, round(box.width() * PIXELS_PER_UM))
        height = max(1, round(box.height() * PIXELS_PER_UM))

        # Render the whole hierarchy on white
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(gds, False)
        view.load_layer_props(args.layers)
        view.active_cellview().cell_name = cell
        view.max_hier()
        view.zoom_box(box)
        path = os.path.join(args.out, f"layout_{cell}.png")
        view.save_image_with_options(path, width, height, 0, 0, 0, box, False)
        print(f"layout_png: {cell} is {box.width():.1f} x {box.height():.1f} um, wrote {path}")

        pictures.append({"cell": cell, "gds": gds, "png": path,
                         "width_um": box.width(), "height_um": box.height()})

    with open(os.path.join(args.out, "layout.json"), "w") as handle:
        json.dump(pictures, handle, indent=2)
    return 0


if __name__ == "__main__":
    sys.exit(main())
