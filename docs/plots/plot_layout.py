"""Render a drawn leaf (build/layout/CELL.gds, made by `make layout`) to a PNG with KLayout's
layout view and the kit's layer colours; by default the core's leaf to docs/plots/core_layout.png.
With "under" as a third argument, metal3, metal4 and via3 are hidden: the devices and their
metal1/2 wiring beneath a leaf's MIM tiles show.

Run from the project's root with a Python that has the klayout module:
    $PYTHON_EXE docs/plots/plot_layout.py [GDS] [PNG] [under]
(make plots-layout draws every leaf's.)
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/lakra_core_array.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "docs/plots/core_layout.png"
UNDER = len(sys.argv) > 3 and sys.argv[3] == "under"
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawing layers worth showing at this scale (GDS layer/datatype): diffusion, tap, n-well,
# poly, the poly resistor marker, li, metal1..4 and the vias; implants and markers hidden
SHOWN = {(65, 20), (65, 44), (64, 20), (66, 20), (66, 13), (67, 20), (67, 44), (68, 20),
         (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)}


# hidden with "under": metal3, via3, metal4
ABOVE = {(70, 20), (70, 44), (71, 20)}


def main():
    shown = SHOWN - ABOVE if UNDER else SHOWN
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        it.next()
    view.zoom_fit()
    # the image takes the cell's aspect, 1080 pixels high (a wide leaf at most 1200 across)
    box = view.active_cellview().layout().top_cell().dbbox()
    width = max(200, int(1080 * box.width() / box.height()) + 40)
    height = 1080
    if width > 1200:
        # a wide leaf: at most 1200 pixels across, the height in proportion
        height = int(1080 * 1200 / width)
        width = 1200
    view.save_image_with_options(PNG, width, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {PNG} ({os.path.getsize(PNG)} bytes)")


if __name__ == "__main__":
    main()
