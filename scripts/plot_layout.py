# Draws doc/integrator_layout.png from build/layout/integrator.gds (run with $PYTHON_EXE, which has klayout).
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/integrator.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/integrator_layout.png"

# GDS layer, datatype, colour, stipple
LAYERS = [
    (64, 20, 0xb0b0ff, 0, "nwell"),
    (65, 20, 0x40c040, 0, "diff"),
    (65, 44, 0x40c040, 0, "tap"),
    (66, 20, 0xd04040, 0, "poly"),
    (68, 20, 0x3060ff, 0, "metal1"),
    (69, 20, 0xe0a000, 0, "metal2"),
    (70, 20, 0x20b0b0, 0, "metal3"),
    (71, 20, 0xc040c0, 0, "metal4"),
]


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "4")
    view.load_layout(GDS, True)
    view.clear_layers()
    for layer, datatype, colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(PNG, 900, 1100, 0, 0, 0, db.DBox(), True)


main()
