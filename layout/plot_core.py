# ============================================================================
# plot_core.py        picture of the core layout from its GDS
# ============================================================================
import os
import sys

import klayout.lay as lay

USAGE = "usage: plot_core.py CORE.gds OUT.png"
WIDTH_PX = 760
HEIGHT_PX = 900
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def plot(gds, png):
    if not os.path.isfile(gds):
        raise SystemExit(f"no layout: {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH_PX, HEIGHT_PX)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(USAGE)
    plot(sys.argv[1], sys.argv[2])
