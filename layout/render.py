"""Generates doc/duragc_array.png from the built GDS (make picture).

Usage: $PYTHON_EXE layout/render.py build/layout/duragc_array.gds doc/duragc_array.png
"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, frame colour, dither pattern (0 solid, 1 hollow); drawn in this order
LAYERS = [
    ((64, 20), 0xC8E6C9, 0x2E7D32, 0),   # nwell
    ((65, 20), 0x9CCC65, 0x33691E, 0),   # diffusion
    ((66, 20), 0xE53935, 0xB71C1C, 0),   # poly
    ((67, 20), 0xCE93D8, 0x6A1B9A, 0),   # li
    ((68, 20), 0x64B5F6, 0x0D47A1, 0),   # met1
    ((69, 20), 0xF06292, 0x880E4F, 0),   # met2
    ((70, 20), 0x4DD0E1, 0x006064, 0),   # met3
    ((89, 44), 0xFFE082, 0xE65100, 0),   # capm
    ((71, 20), 0x9575CD, 0x4527A0, 1),   # met4
]

WIDTH = 800


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    view.max_hier()
    view.clear_layers()

    for (layer, datatype), fill, frame, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = pattern
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    box = view.cellview(index).layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(2.0, 2.0))
    height = int(WIDTH * (box.height() + 4.0) / (box.width() + 4.0))
    view.save_image(target, WIDTH, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
