import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(arguments):
    """Renders a GDS with the kit's layer colours: plot.py GDS PNG [WIDTH]."""
    import os

    source, target = arguments[0], arguments[1]
    width = int(arguments[2]) if len(arguments) > 2 else 1400
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.expandvars(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width() * 1.15) + 40
    view.save_image(target, width, height)


if __name__ == "__main__":
    main(sys.argv[1:])
