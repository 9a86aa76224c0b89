# Draws doc/integrator_layout.png from build/layout/integrator.gds (run with $PYTHON_EXE, which has klayout).
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/integrator.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/integrator_layout.png"

view = lay.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
view.add_missing_layers()

# The boundary layer only frames every generated cell
layers = view.begin_layers()
while not layers.at_end():
    if layers.current().source.startswith("235/4"):
        layers.current().visible = False
    layers.next()

view.zoom_fit()
view.save_image(PNG, 700, 1000)
