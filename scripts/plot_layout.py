"""Render a GDS layout to a PNG with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000
# nwell, diffusion, tap, poly, local interconnect, metal1 to metal4, MIM cap
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44)}


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png [WIDTH]")
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else WIDTH
    if not os.path.isfile(gds):
        sys.exit(f"no such layout: {gds}")
    try:
        db.Layout().read(gds)
    except RuntimeError as error:
        sys.exit(f"cannot read {gds}: {error}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(props):
        view.load_layer_props(props)
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layer, node)
        layer.next()

    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
