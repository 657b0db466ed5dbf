# ----------------------------------------------------------------------------
# plot_gds.py: GDS drawn as a small PNG for the docs
# ----------------------------------------------------------------------------
"""KLayout's layout view of the GDS, with a layer-properties file.

Usage: $PYTHON_EXE layout/plot_gds.py GDS PNG [WIDTH_PX [LYP]]
  the drawn core:       layout/plot_gds.py build/layout/hurvo_core.gds datasheet/core_layout.png
  the routed counter:   layout/plot_gds.py build/flow/results/ihp-sg13g2/hurvo_test/base/6_final.gds
                        docs/hurvo_test_layout.png 800 $FLOW_HOME/platforms/ihp-sg13g2/sg13g2.lyp
LYP defaults to the kit's KLayout layer colours. A missing GDS fails.
"""
import os
import sys

import klayout.lay as lay

KIT_LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, png, width=1000, lyp=KIT_LYP):
    if not os.path.isfile(gds):
        print(f"{gds}: no GDS", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px from {gds} ({box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    a = sys.argv[1:]
    if len(a) < 2:
        sys.exit(__doc__)
    sys.exit(main(a[0], a[1], int(a[2]) if len(a) > 2 else 1000, a[3] if len(a) > 3 else KIT_LYP))
