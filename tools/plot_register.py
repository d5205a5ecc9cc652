#-------------------------------------------------------------------------------
# plot_register.py  Picture of the routed control register
#-------------------------------------------------------------------------------
# Run from the project root with the Python that holds the klayout module:
#   $PYTHON_EXE tools/plot_register.py [GDS] [PNG]
# GDS defaults to the final layout of benches/flow.sh (build/flow) and PNG to
# doc/register_layout.png, drawn with the kit's layer colours.
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "flow", "work", "results", "ihp-sg13g2", "ctrl", "base",
                   "6_final.gds")
PNG = os.path.join(ROOT, "doc", "register_layout.png")
PIXELS = 700

# Layers shown, drawing purpose only: the cells, the signal routing, the
# power ring and straps, and the outline
SHOWN = {"Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
         "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2",
         "TopMetal2", "prBoundary"}


def main(argv):
    gds = argv[1] if len(argv) > 1 else GDS
    png = argv[2] if len(argv) > 2 else PNG
    if not os.path.isfile(gds):
        sys.exit(f"plot_register.py: no layout at {gds} (run benches/flow.sh first)")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("plot_register.py: PDK_ROOT is not set")

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None or top.name != "ctrl":
        sys.exit(f"plot_register.py: {gds} has no single top cell 'ctrl'")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        base, _, purpose = layer.name.partition(".")
        layer.visible = base in SHOWN and (purpose == "drawing" or base == "prBoundary")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, PIXELS, PIXELS)
    print(f"picture -> {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    main(sys.argv)
