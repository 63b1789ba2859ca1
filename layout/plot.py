# Core layout picture

import os
import sys

import klayout.lay as lay

PIXELS = (560, 1200)


def main():
    gds, png = sys.argv[1], sys.argv[2]

    # load with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # render
    print(f"plot: writing {png}")
    view.save_image(png, *PIXELS)


if __name__ == "__main__":
    main()
