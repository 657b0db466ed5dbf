"""Draw the core's GDS as a small PNG for the docs (KLayout's layout view, kit's layer colours).

Usage: $PYTHON_EXE layout/plot_core.py build/layout/hurvo_core.gds docs/hurvo_core_layout.png
"""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, png, width=1000):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
