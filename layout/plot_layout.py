# Layout picture of the residue amplifier

import sys

import klayout.lay as lay

# Layers drawn, bottom first: (layer, datatype, colour)
LAYERS = [
    (64, 20, 0x8080ff),   # nwell
    (65, 20, 0x00a000),   # diffusion
    (66, 20, 0xc00000),   # poly
    (67, 20, 0x9040c0),   # local interconnect
    (68, 20, 0x2060ff),   # metal 1
    (69, 20, 0xe07000),   # metal 2
    (70, 20, 0x00a0a0),   # metal 3
    (89, 44, 0xc0c000),   # MIM top plate
    (71, 20, 0x808080),   # metal 4
    (72, 20, 0x404040),   # metal 5
]


def main(gds, png, width=900):
    print(f"plot {gds} -> {png}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    cell_index = view.load_layout(gds, True)
    view.max_hier()

    # Show only the listed layers, half transparent
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{cell_index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    # Fit the picture to the cell's own aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(2.0, 2.0), False)
    print(f"wrote {png} ({width} x {height})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
