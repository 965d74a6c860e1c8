# Output mirror picture

import sys

import klayout.lay as lay

# drawn layers shown, with their colours
LAYERS = [
    ((65, 20), 0x00cc66, "diff"),
    ((65, 44), 0x996633, "tap"),
    ((66, 20), 0xff3333, "poly"),
    ((67, 20), 0x9966ff, "li1"),
    ((68, 20), 0x3399ff, "met1"),
    ((69, 20), 0xff66cc, "met2"),
    ((70, 20), 0x33cccc, "met3"),
]


def main():
    source, target = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(source, True)

    # show the drawn layers, half transparent
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 2
        view.insert_layer(view.end_layers(), properties)

    # render the whole cell
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 900, 980)
    print(f"mirror: wrote {target}")


if __name__ == "__main__":
    main()
