"""Picture of a drawn block."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main(gds, png, size=900):
    # Load the block and the kit's layer properties
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(PDK)
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the block's aspect ratio, its longer side `size` pixels
    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    scale = size / max(box.width(), box.height())
    width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))
    view.save_image(png, width, height)
    print(f"layout/png.py: {png} ({width} x {height} px); {top.name} {box.width():.1f} x "
          f"{box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py BLOCK.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
