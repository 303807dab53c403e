"""Draw a block's GDS as a PNG for the docs: python3 layout/picture.py CELL.gds CELL.png [width]."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Fill and text layers only clutter a small picture.
HIDDEN_DATATYPES = {22, 25}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 2400

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.add_missing_layers()

    layout = view.cellview(index).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is None or info.datatype in HIDDEN_DATATYPES:
            node.visible = False

    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
