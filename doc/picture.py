import sys

import klayout.lay as lay

# layer, fill colour, dither pattern
STYLE = [
    ((64, 20), 0xc8c8c8, 1), ((65, 20), 0x2e8b57, 0), ((65, 44), 0x8fbc8f, 0), ((66, 20), 0xd02020, 0),
    ((66, 13), 0xff8c00, 0), ((67, 20), 0x9370db, 2), ((68, 20), 0x1e90ff, 2), ((69, 20), 0xda70d6, 3),
    ((70, 20), 0x20b2aa, 3), ((89, 44), 0xffd700, 1), ((71, 20), 0xb8860b, 4),
]


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    for (layer, datatype), colour, dither in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox().enlarged(1, 1)
    height = max(200, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
