#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

import tubsteer_array as array

UNARY_COLOURS = [0x1f77b4, 0xaec7e8, 0xff7f0e, 0xffbb78, 0x2ca02c, 0x98df8a, 0xd62728, 0xff9896, 0x9467bd, 0xc5b0d5,
                 0x8c564b, 0xc49c94, 0xe377c2, 0xf7b6d2, 0xbcbd22]
COLOURS = {
    **dict(zip(array.UNARY_NETS, UNARY_COLOURS)),
    "b0": 0x000000, "b1": 0xdbdb8d, "b2": 0x17becf, "b3": 0x9edae5, "b4": 0x7f7f7f, "b5": 0x393b79,
    "rep": 0x843c39, array.DUMMY: 0xd9d9d9,
}
GAP = 400
WIDTH_PX, HEIGHT_PX = 1400, 420


def site_map(assignment):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("site_map")
    layers = {net: layout.layer(index + 1, 0) for index, net in enumerate(COLOURS)}
    for (column, row), net in assignment.items():
        x, y = column * array.SITE_WIDTH, row * array.SITE_HEIGHT
        top.shapes(layers[net]).insert(db.Box(x + GAP, y + GAP, x + array.SITE_WIDTH - GAP, y + array.SITE_HEIGHT - GAP))

    # legend below the array
    step = array.COLUMNS * array.SITE_WIDTH // len(COLOURS)
    for index, net in enumerate(COLOURS):
        x = index * step
        top.shapes(layers[net]).insert(db.Box(x, -14000, x + 12000, -8000))
        name = "dummy" if net == array.DUMMY else net
        top.shapes(layers[net]).insert(db.Text(name, x + 14000, -13000))
    return layout, layers


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "doc/array.png")
    layout, layers = site_map(array.placement())
    view = lay.LayoutView()
    view.show_layout(layout, False)
    for net, layer in layers.items():
        info = layout.get_info(layer)
        properties = lay.LayerPropertiesNode()
        properties.source = f"{info.layer}/{info.datatype}@1"
        properties.fill_color = properties.frame_color = COLOURS[net]
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "6")
    view.set_config("apply-text-trans", "false")
    view.max_hier()
    view.zoom_fit()
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), WIDTH_PX, HEIGHT_PX)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
