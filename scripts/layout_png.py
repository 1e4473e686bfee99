"""PNG of a drawn cell's GDS, in the kit's layer colours, from KLayout in batch mode."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Layers shown, as (layer, datatype): wells, diffusion, poly, contacts, li1 to metal3 and the port
# labels. Implants and markers would only hide the devices.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
         (69, 44), (70, 20), (67, 5), (68, 5), (69, 5), (70, 5)}
PIXELS_PER_UM = 60
LARGEST = 1200


def main(argv):
    if len(argv) != 2:
        print("usage: layout_png.py CELL.gds CELL.png", file=sys.stderr)
        return 2
    gds, png = Path(argv[0]), Path(argv[1])
    if not gds.is_file():
        print(f"layout_png: no {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "false")
    view.set_config("text-font", "1")
    index = view.load_layout(str(gds), False)
    view.max_hier()
    if LAYERS.is_file():
        view.load_layer_props(str(LAYERS))

    # The kit's file lists every layer, and most of them are empty here.
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        properties.next()

    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()
    view.zoom_box(box.enlarged(0.3, 0.3))
    scale = min(PIXELS_PER_UM, LARGEST / max(box.width(), box.height()))
    width = int(box.width() * scale)
    height = int(box.height() * scale)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"{png}: {top.name}, {box.width():.2f} x {box.height():.2f} um, {width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
