# Layout picture of a drawn cell
# doc/layout_CELL.png is generated from build/layout/CELL.gds by 'make layout-png'.

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Longer side of the picture
SIDE_PX = 1400

# Implants, markers, text and the dense MIM contact arrays are hidden so that wells,
# devices and metals can be read
HIDDEN = {(7, 0), (14, 0), (28, 0), (111, 0), (129, 0), (189, 4), (235, 4)}


def main(gds, png):
    layer_props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                               "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds)
    view.load_layer_props(layer_props)
    view.max_hier()

    layout = view.cellview(0).layout()
    used = {(info.layer, info.datatype) for info in
            (layout.get_info(index) for index in layout.layer_indexes())}
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in used and key not in HIDDEN and props.source_datatype in (0, 2, 25)
        view.set_layer_properties(node, props)
        node.next()

    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    scale = SIDE_PX / max(box.width(), box.height())
    width_px = round(scale * box.width())
    height_px = round(scale * box.height())
    view.resize(width_px, height_px)
    view.zoom_box(box)
    view.save_image(png, width_px, height_px)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
