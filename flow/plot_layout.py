"""Draw the routed test counter (the flow's final GDS) as a small PNG for the docs, with KLayout's layout view
and the platform's layer colours.

Usage: $PYTHON_EXE flow/plot_layout.py build/flow/results/ihp-sg13g2/hurvo_test/base/6_final.gds docs/hurvo_test_layout.png
"""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/ihp-sg13g2/sg13g2.lyp")


def main(gds, png, width=800):
    if not os.path.isfile(gds):
        print(f"{gds}: no GDS (run `make testmode` first)", file=sys.stderr)
        return 1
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
    print(f"{png}: {width} x {height} px from {gds} ({box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
