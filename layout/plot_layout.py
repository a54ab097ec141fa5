# ---------------------------------------------------------------------------
# plot_layout.py   picture of the drawn segment for the documents
# ---------------------------------------------------------------------------
# $PYTHON_EXE layout/plot_layout.py build/layout/dl_segment.gds doc/dl_segment_layout.png
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1000)
