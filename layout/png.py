"""Picture of the drawn core."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main(gds, png, width=900):
    # Load the core and the kit's layer properties
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(PDK)
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the core's aspect ratio
    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"layout/png.py: {png} ({width} x {height} px); core {box.width():.1f} x {box.height():.1f} um, "
          f"{box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py CORE.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
