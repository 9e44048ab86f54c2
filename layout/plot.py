"""Picture of the drawn TIA for the documentation: layout/plot.py GDS PNG."""

import os
import sys

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 760


def main(source, target):
    if not os.path.isfile(source):
        sys.exit(f"layout/plot.py: no layout at {source}; run make layout first")
    view = lay.LayoutView()
    view.load_layout(source, True)
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(colours):
        view.load_layer_props(colours)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image(target, WIDTH, HEIGHT)
    if not os.path.isfile(target) or os.path.getsize(target) == 0:
        sys.exit(f"layout/plot.py: no picture written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout/plot.py GDS PNG")
    main(*sys.argv[1:])
