"""doc/sequencer_layout.png from the flow's routed, filled GDS (run with a Python that has klayout)."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "sequencer", "base", "6_final.gds")
PNG = os.path.join(ROOT, "doc", "sequencer_layout.png")
LAYERS = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2", "sg13g2.lyp")
PIXELS = 560


def draw_png():
    if not os.path.isfile(GDS):
        sys.exit(f"layout_png.py: no {os.path.relpath(GDS, ROOT)}; run flow/run.sh first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    view.zoom_fit()
    view.save_image(PNG, PIXELS, PIXELS)
    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    print(f"wrote {os.path.relpath(PNG, ROOT)}: {top.name}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    draw_png()
