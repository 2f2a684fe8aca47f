# Picture of a drawn leaf for the documents, with the kit's layer colours

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    # Implant, marker and fill layers hide the devices at this scale, so only wiring and devices stay on.
    shown = {1, 5, 6, 8, 10, 19, 29, 30, 31, 36, 49, 50, 66, 67, 125, 126, 128}
    for layer in view.each_layer():
        layer.visible = layer.source_layer in shown and layer.source_datatype == 0
    view.save_image(png, 900, 900)


if __name__ == "__main__":
    main()
