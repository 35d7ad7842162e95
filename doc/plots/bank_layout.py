"""Draws doc/bank_layout.png from the bank's GDS with KLayout's own renderer.

usage: $PYTHON_EXE doc/plots/bank_layout.py build/gds/bank.gds doc/bank_layout.png
"""

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit(__doc__.strip())

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.load_layout(sys.argv[1], True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 800, 760)
