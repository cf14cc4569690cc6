# ----------------------------------------------------------------------------
# layout_plot.py  plot of the ring pair layout
# ----------------------------------------------------------------------------
"""Generates doc/ring_pair_layout.png from build/layout/ring_pair.gds.

Run with the Python that has the klayout module (make layout-plot).
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/layout/ring_pair.gds"
PNG = ROOT / "doc/ring_pair_layout.png"
WIDTH = 1200

# Layers shown, as GDS layer/datatype: wells, diffusion, poly, local
# interconnect and metals 1 to 4 with the MIM plate
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    if not GDS.is_file():
        sys.exit(f"no layout at {GDS.relative_to(ROOT)}, run make layout first")
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(str(PNG), WIDTH, height)
    print(f"wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
